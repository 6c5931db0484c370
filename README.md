# aalprim

aalprim is a Tcl library of Magic layout primitives for IHP SG13G2 (`pumpcells`), proved on a
five-stage, single-pulse, oscillator-free charge pump after "A Compact Pulse-Based Charge Pump in
0.13 μm CMOS" (Holleman, Otis and Diorio). Each pump stage holds a MIM capacitor that is charged to
VDD while Enable is low and switched into series, stage by stage, while Enable is high, so that one
Enable pulse gives one output pulse of up to five times VDD into a capacitive load. The
primitives draw the thick-oxide switches, the pump capacitors, the guard rings and the lv timing
cells around the kit's own device generators. An active rectifier and a cold-start block built from
the same primitives follow in the next release.

## 1. Status

The hv switch pair (S_GND), the well-tied hv PMOS (S_VDD and S_CPL), the MIM capacitor array
(C_k), the guard ring, and the lv delay cell, NOR and their combination for the sequencer are
drawn at three sizes each, with three more delay sizes that hold back one edge for the sequencer,
in `signoff/primitives.toml`. Every cell passes the kit's DRC deck, and
every cell but the guard rings passes LVS. signoff's LVS refuses a schematic with no device, so the rings are held by an own extraction test and a `tool:` row of
`signoff/pending`, and the primitives end `SIGNOFF OPEN`. `checks/well_junctions.tcl` writes the
kit diodes of every cell's wells, which extraction does not see, into `netlist/wells/`. The hand
analysis (`analysis/pump_budget.tcl`, `doc/budget.rst`) estimates the stage time constants, the
settling delays, the peak and the rise of the pump from the primitives' figures. The pump exists as
an xschem schematic (`xschem/pump_stage.sch`, `xschem/pulse_pump.sch`, datasheet `doc/pulse_pump.rst`),
which meets peak_ratio, rise_ns, peak_ratio_mc, hold_ratio, standby_power_nw and, at VDD 1.2 V,
standby_power_1v2_nw, stress_ratio, well_forward_v and peak_ratio_1v2 at every corner of the specification. The timing
bench reads every switch event against the threshold of a reference device and meets the
non-overlap, release order and re-close rows at every corner and at VDD 1.2 V, but S_VDD_k opens
after S_CPL_(k-1) closes at every corner, so handoff_ns and, through the same overlaps,
burst_order_faults are missed on the schematic. The repeat rows are met, and the energy of one
pulse at 10 kHz is printed. A power-on reset and release holds gated by the stage above keep every
S_CPL open with EN low through a supply ramp (enlow_closings), but VOUT floats to about 0.1 V
before the hv switches conduct, which misses enlow_vout_mv. The hold droop is compared with an estimate from the leakage of every
chain node (`analysis/hold_estimate.tcl`), which accounts for about half of it, a listed miss.
The stage is drawn in Magic from its description (`magic/pump_stage.tcl`) and passes signoff's DRC,
LVS and extraction as the second cell of `signoff/pulse_pump.toml`. On five extracted stages the
pulse bench misses rise_ns at ss_cold (103.3 ns) and keeps 1.2% of peak margin at the weakest
crossing (pump datasheet, section 11). The layout of the whole pump is not drawn yet. Every open row, cell, bench and fault is listed in `signoff/pending`,
which CI prints first. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## 2. Tools

The project needs the tools below. `make` installs the Debian packages when they are missing and
stops with a message when a tool of the machine image is absent.

| Tool | Use |
|---|---|
| Magic | layout primitives (`magic/`), extraction |
| netgen | LVS, run by signoff |
| ngspice | benches and the own tests |
| KLayout | the kit's DRC deck, run by signoff |
| xschem | symbols of the primitives, stage and pump schematics and their netlists (`xschem/`) |
| OpenVAF | Verilog-A model of the pump (not written yet) |
| tclsh with tcllib | own checks, tests and netlist generation |
| signoff | the project's sign-off command (`signoff help`) |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. The Makefile and CI set `PDK=ihp-sg13g2`,
because the machine's environment names another kit.

## 3. Use

Two commands set up and check everything on a fresh machine.

| Command | Does |
|---|---|
| `make signoff` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make check` | builds the layouts and runs the project's own tests (`tests/run_tests.tcl`) |
| `make netlist` | writes the netlists of the primitives and, through xschem, of every top schematic into `build/netlist/` |
| `make schematics` | writes the symbols of the primitives, then each top schematic and symbol from its description (`xschem/CELL.tcl`) and its committed netlist |
| `make wells` | writes the well-junction include of every cell into `build/wells/` |
| `make budget` | runs the hand analysis of the pump (`doc/budget.rst`) on the last primitives run into `build/budget.txt` |
| `make hold-estimate` | estimates the droop of the hold bench from the leakage of the capacitor chain and compares it with the bench at tt (pump datasheet, section 5.1) |
| `make extracted-pump` | runs the pulse bench on the pump with five extracted stages and estimated pump-level wires, beside the schematic, at ss_cold, ff_hot and ss_cold_bcs (pump datasheet, section 11.2) |
| `make extracted-sensitivity` | after `make extracted-pump`, the same runs with the stage's wiring on one net group left out at a time |
| `make area` | projects the pump's area from the stage layout and the sequencer cells (pump datasheet, section 11.3) |

A primitive is drawn from Magic's Tcl console with the kit's magicrc loaded:

```tcl
lappend auto_path magic/pumpcells
package require pumpcells
pumpcells::use_kit ihp-sg13g2
pumpcells::hv_pmos_welltied {w 30.0 l 0.5 nf 3} build/mag
```

The stage and pump schematics are written from descriptions, not drawn by hand. Each top cell is
described in `xschem/CELL.tcl` as a list of instances of the primitives' symbols (the format is
given in `xschem/write_schematic.tcl`), and `make schematics` writes its schematic, its symbol and
its committed netlist. `make check` fails when a committed symbol, schematic or netlist differs
from a fresh one.

## 4. Repository

The folders are listed below.

| Path | Contents |
|---|---|
| `magic/` | the `pumpcells` package (`pumpcells.tcl` shared, one file for each primitive family), the sizes under test and the script that draws them, and the stage layout (`pump_stage.tcl`, drawn by `build_stage.tcl`) |
| `layout/` | committed Magic views of the primitives and of `pump_stage`, equal to a fresh build |
| `netlist/` | SPICE schematics of the primitives and their generator, netlists that xschem writes of the top schematics, `wells/` the well-junction includes, and the writer of the pump netlist on extracted stages (`extracted_pump.tcl`) |
| `xschem/` | `xschemrc` on the kit's own, the schematic writer and netlister, descriptions and schematics of the top cells, `symbols/` of the primitives |
| `checks/` | own checks (`well_junctions.tcl`, `schematic_wells.tcl` for the schematic's wells) |
| `analysis/` | hand analysis of the pump (`pump_budget.tcl`), the hold droop estimate (`hold_estimate.tcl`) and its bias table (`hold_bias.tcl`, `hold_bias.csv`), the wiring capacitance per net of an extraction (`node_caps.tcl`) and the pump's projected area (`pump_area.tcl`) |
| `benches/` | ngspice decks, the stress and power-up command benches (`stress.tcl`, `power_up.tcl`), the switch-event reader of the timing and burst benches (`switch_events.tcl`) and the kit's `.spiceinit` |
| `signoff/` | configurations, copies of the locked limits, `pending` |
| `tests/` | the own tests, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | datasheets and the design review table |
