5.1 Well junctions of a schematic
---------------------------------

Until the pump is drawn, its testbenches run on the schematic netlist, which holds no well
junction either. ``checks/schematic_wells.tcl`` (tclsh) writes the include that adds them. It
walks the instance hierarchy from the top cell, descends into every subcircuit of the project,
and stops at each instance of a primitive, that is a cell with a well include
``netlist/wells/CELL.spice`` (section 5). A combined cell such as lv_delay_nor counts as one
primitive, and its children are not visited. For each primitive instance the include holds one
instance of ``CELL_wells`` on the nets to which the primitive's own pins of the same names (MID,
ISO, W, VDD) are tied, with SUB on the ground port of the top cell. The ``CELL_wells``
subcircuits are copied into the include, so a testbench loads this one file for the wells of the
pump and the diode models (``.lib cornerDIO.lib dio_tt`` or its corner).

``make schematic-wells`` writes ``build/wells/pulse_pump_schematic.spice`` from
``netlist/pulse_pump.spice`` whenever that netlist exists, and says so when it does not. The
command line is given below.

.. code-block:: text

   tclsh checks/schematic_wells.tcl -ground VSS -instance "xdut EN VOUT VDD VSS pulse_pump" \
       netlist/pulse_pump.spice pulse_pump netlist/wells build/wells/pulse_pump_schematic.spice

The options are listed below.

============== ==================================================================================
Option         Meaning
============== ==================================================================================
-ground PORT   port of the top cell that takes every SUB terminal (default VSS)
-instance LINE the testbench's instance line of the top cell (default ``xdut`` on the top cell's
               own port names)
-toplevel      the top cell is the netlist's own top level rather than a ``.subckt``
============== ==================================================================================

Net names
~~~~~~~~~

The testbench instantiates the top cell once. ngspice names an inner node by the instance path
and the net, joined by dots and in lower case, so the net m1 of stage instance xs1 in ``xdut`` is
``xdut.xs1.m1``. An element at the top level of the deck that names such a node connects to it.
In ``tests/cases/schematic_wells_names.sp`` a subcircuit instance and a resistor at the top level
load a resistor chain two levels and one level down by these names, and ngspice 45 gives the node
voltages of the hand calculation (0.5709 V and 0.8570 V, against 1.0 V and 1.5 V unloaded). The
include therefore consists of plain top-level instances and needs no wrapper subcircuit. A port
of the top cell is replaced by the testbench's net on that port, ``0`` and ``gnd`` stand for
ground, and a net named on ``.global`` keeps its name. With ``-toplevel`` the nets of the top
level keep their own names.

Each instance in the include is preceded by comments that give the instance path, the cell, the
net on each pin and the nets of each diode, as in the example below.

.. code-block:: text

   * xdut.xs2.xdrv  hv_switch_pair_w5_l0p6_f1
   *   pins    MID=xdut.xs2.m2 ISO=xdut.a1 SUB=0
   *   xiso isolbox on xdut.xs2.m2 xdut.a1 0
   xwells_xdut_xs2_xdrv xdut.xs2.m2 xdut.a1 0 hv_switch_pair_w5_l0p6_f1_wells

The netlist is read as ngspice reads an included file. Continuation lines, comments (``*``,
``$``, ``;``), case differences, ``.include`` (relative to the including file), ``.global``,
``.param`` and ``.control`` blocks are handled, and ``.lib FILE SECTION`` lines are passed over as
kit models. Parameters on an instance of a project subcircuit are passed over, because they cannot
change its connections. The script stops with a message and a non-zero exit, and leaves no
include, on any of the cases below:

- a missing, unreadable, binary or garbled netlist
- a ``.subckt`` without ``.ends``, or a continuation line with nothing to continue
- an include that is missing or includes itself
- a subcircuit defined twice with other contents, of which ngspice would silently use one
- an unknown subcircuit, or a kit device or other junction device outside every primitive
- a cell of devices alone that has no well include
- a port of ``CELL_wells`` that the primitive lacks, or a pin count that does not match
- a subcircuit that instantiates itself
- ``m=`` on any instance of a project subcircuit
- any parameter on a primitive instance, whose wells are sized for the drawn cell
- a ground port that the top cell lacks, or a testbench line of another cell or pin count
- a netlist with no primitive below the top cell

Checks
~~~~~~

``make check`` runs the script on a two-stage toy pump made of hv_switch_pair_w5_l0p6_f1,
hv_pmos_welltied_w4_l0p5_f1 and lv_delay_nor_n4_d1_l0p5_c0 (``tests/cases/schematic_wells_toy.spice``)
and compares the include, instance by instance, with the nets expected by hand. One switch pair
of each stage has its isolation well on its own mid node, the other on a stage port that the two
stage instances tie to a supply and to an inner net of the pump. A copy with one isolation well
moved from the mid node to another net must move exactly the two diodes of that pair. The same
toy is written for the netlist's top level and with the default testbench line.

An ngspice AC analysis at tt, 27 C and 1 MHz compares the toy pump with its include against an
identical copy without it. Every floating inner net is held by a source, so the difference at a
measured net is the diodes on it alone. That difference is compared with the same well
subcircuit driven alone at the same bias, within 1%. The copy without wells must show the
devices' own capacitance at each measured net (5.2 fF, 3.2 fF and 15.1 fF), which proves that the
sources reach the inner nets. The figures of that run are given below.

==================== =========================================== =========== ===========
Net (at 1 V)         Diodes                                      Include fF  Alone fF
==================== =========================================== =========== ===========
xdut.xs2.nw          n-well of xs2.xmp (ddnwpsub)                11.389      11.389
xdut.xs1.m1          isolbox of xs1.xsgnd, ISO on MID            18.502      18.502
xdut.a1              isolbox n-well of xs2.xdrv, MID at 0 V      40.634      40.634
==================== =========================================== =========== ===========

The same run refuses three altered includes: the n-well diode written twice (22.78 fF), moved to
the n-well of the other stage (0.00 fF), and the pair with MID and ISO exchanged (59.92 fF). Each
refusal of the list above has a case of its own in ``tests/cases``.

Not covered
~~~~~~~~~~~

The include holds the well junctions of the primitives as drawn alone. It does not hold the
wiring capacitance of the pump, the drain and source junctions of the devices, which the kit's
MOS models carry, or wells that the pump layout merges or shares across primitives. It serves the
schematic only. The extracted pump names its nets differently, and its benches take the include
that ``checks/well_junctions.tcl`` writes from the pump layout.
