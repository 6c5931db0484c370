* schematic_wells_names: top-level elements on the flattened names of inner nodes
* -----------------------------------------------------------------------------
* schematic_wells_names.sp   resistor chain two levels deep, loaded from outside
* -----------------------------------------------------------------------------

.subckt chain_half A B
R1 A N2 1k
R2 N2 B 1k
.ends

.subckt chain IN OUT
X2 IN N1 chain_half
X3 N1 OUT chain_half
.ends

.subckt load P
R1 P 0 1k
.ends

vin  in 0 2
x1   in 0 chain

* a subcircuit instance two levels down and a resistor one level down
xload x1.x2.n2 load
rload X1.N1 0 1meg

.control
set num_threads=1
op
let inner_n1_v = v(x1.n1)
let inner_n2_v = v(x1.x2.n2)
print inner_n1_v inner_n2_v
.endc
.end
