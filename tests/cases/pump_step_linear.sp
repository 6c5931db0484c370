* pump_step_linear: the chain of pump_step.sp with linear switches and nodes
* -----------------------------------------------------------------------------
* pump_step_linear.sp   stage steps of the chain with resistor switches
* -----------------------------------------------------------------------------

* The test writes r (ohm), ck, ca, co (F) from the figures and the node
* table that the analysis reads.
.include linear_values.spice
.param vdd=0.8 hold=60n slot=64n
.param t5=1n t4={t5+slot} t3={t4+slot} t2={t3+slot} t1={t2+slot}

vdd  vdd 0 {vdd}
.model gnd_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model chain_switch sw vt=0.5 vh=0.1 ron={r} roff=1e12

.subckt stage below a o vdd params: ts=0
cpump  a below {ck}
ca     a 0 {ca}
co     o 0 {co}
svdd   a vdd sv 0 chain_switch
scpl   a o sc 0 chain_switch
sgnd   o 0 sg 0 gnd_switch
vgnd   sg 0 pwl(0 1 {ts} 1 {ts+10p} 0)
vcpl   sc 0 pwl(0 0 {ts+1n} 0 {ts+1.01n} 1)
vvdd   sv 0 pwl(0 1 {ts+1n+hold} 1 {ts+1.01n+hold} 0)
.ends

x1     0  a1 o1 vdd stage ts={t1}
x2     o1 a2 o2 vdd stage ts={t2}
x3     o2 a3 o3 vdd stage ts={t3}
x4     o3 a4 o4 vdd stage ts={t4}
x5     o4 a5 o5 vdd stage ts={t5}
cload  o5 0 100f

.control
set num_threads=1
tran 5p 322n 0 20p
foreach k 5 4 3 2 1
  let edge = 1n + (5 - $k) * 64n + 1n
  let closed = edge + 5p
  let opened = closed + 59.99n
  meas tran before find v(o5) at=$&edge
  meas tran after find v(o5) at=$&opened
  let level = before + 0.632 * (after - before)
  meas tran crossing when v(o5)=$&level rise=1 td=$&closed
  let tau = (crossing - closed) * 1e9
  echo tau63_stage$k = $&tau
end
.endc
.end
