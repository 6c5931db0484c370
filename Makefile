# ------------------------------------------------------------------------------
# Makefile   layouts, netlists, tests and sign-off of aalprim
# ------------------------------------------------------------------------------

PDK       = ihp-sg13g2
export PDK PDK_ROOT

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD     = build
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps layout netlist schematics check signoff budget mc clean extracted-pump extracted-sensitivity

all: layout netlist

deps:
	@tools/deps.sh

layout: deps
	rm -rf $(BUILD)/mag
	mkdir -p $(BUILD)/mag
	MAG_OUT=$(BUILD)/mag $(MAGIC) magic/build_primitives.tcl </dev/null
	MAG_OUT=$(BUILD)/mag $(MAGIC) magic/build_stage.tcl </dev/null

# Top schematics, each written from xschem/CELL.tcl, in the order in which
# they are written (a cell before the cells that use it)
SCHEMATIC_CELLS = pump_stage pulse_pump
DESCRIBED       = $(basename $(notdir $(wildcard $(SCHEMATIC_CELLS:%=xschem/%.tcl))))
DRAWN           = $(wildcard $(SCHEMATIC_CELLS:%=xschem/%.sch))

netlist: deps
	mkdir -p $(BUILD)/netlist
	tclsh netlist/write_primitives.tcl $(BUILD)/netlist
	@for schematic in $(DRAWN); do \
	    tclsh xschem/netlist.tcl $$schematic $(BUILD)/netlist || exit 1; \
	done

# symbols of the primitives, then each schematic, its symbol and its
# committed netlist
schematics: deps
	tclsh xschem/write_symbols.tcl
	@for cell in $(DESCRIBED); do \
	    tclsh xschem/write_schematic.tcl xschem/$$cell.tcl xschem/$$cell.sch xschem/$$cell.sym || exit 1; \
	    tclsh xschem/netlist.tcl xschem/$$cell.sch netlist || exit 1; \
	done
	tclsh checks/schematic_wells.tcl -ground VSS -instance "$(PUMP_DUT)" \
	    $(PUMP_NETLIST) $(PUMP_TOP) netlist/wells $(PUMP_WELLS)

# well-junction includes of every primitive cell
WELL_MAG   = $(BUILD)/mag
WELL_DIR   = $(BUILD)/wells
WELL_CELLS = $(shell tclsh magic/cell_names.tcl)

.PHONY: wells
wells: layout
	mkdir -p $(WELL_DIR) $(BUILD)/wells
	@for cell in $(WELL_CELLS); do \
	    WELLS_LAYOUT=$(WELL_MAG)/$$cell.mag WELLS_OUT=$(WELL_DIR)/$$cell.spice \
	        $(MAGIC) checks/well_junctions.tcl </dev/null >$(BUILD)/wells/$$cell.log 2>&1; \
	    status=$$?; grep '^well_junctions:' $(BUILD)/wells/$$cell.log; \
	    [ $$status -eq 0 ] || exit 1; \
	done

# well junctions of the pump schematic for its testbenches, written with the
# pump's netlist by make schematics, until the layout exists
PUMP_NETLIST = netlist/pulse_pump.spice
PUMP_TOP     = pulse_pump
PUMP_DUT     = xdut en vout vdd 0 pulse_pump
PUMP_WELLS   = netlist/pulse_pump_wells.spice

check: layout
	tclsh tests/run_tests.tcl

signoff: layout netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The pulse bench on the pump with five extracted stages and estimated
# pump-level wires, at the slow, fast and weakest corners. A missed row is
# printed, and only a run that prints no figures fails the target.
EXTRACTED         = $(BUILD)/extracted_pump
EXTRACTED_CORNERS = ss_cold ff_hot ss_cold_bcs

extracted-pump: layout
	signoff extract signoff/pulse_pump.toml pump_stage
	mkdir -p $(BUILD)/wells
	WELLS_LAYOUT=$(BUILD)/mag/pump_stage.mag WELLS_OUT=$(BUILD)/wells/pump_stage.spice \
	    $(MAGIC) checks/well_junctions.tcl </dev/null >$(BUILD)/wells/pump_stage.log 2>&1; \
	    status=$$?; grep '^well_junctions:' $(BUILD)/wells/pump_stage.log; [ $$status -eq 0 ]
	tclsh netlist/extracted_pump.tcl $(BUILD)/extracted/pump_stage.spice $(BUILD)/wells/pump_stage.spice \
	    $(BUILD)/mag/pump_stage.mag $(EXTRACTED)
	tclsh analysis/node_caps.tcl $(BUILD)/extracted/pump_stage.spice A O OPREV LO G1 G2 X
	@pids=""; for corner in $(EXTRACTED_CORNERS); do for netlist in . schematic; do \
	    run=$(EXTRACTED)/$$netlist/pulse_$$corner; \
	    signoff sim $(EXTRACTED)/$$netlist/pulse_pump.toml pulse --schematic --corner $$corner --samples 0 \
	        --out $$run >$$run.log 2>&1 & pids="$$pids $$!"; \
	done; done; for pid in $$pids; do wait $$pid; done; status=0; \
	for corner in $(EXTRACTED_CORNERS); do for netlist in . schematic; do \
	    run=$(EXTRACTED)/$$netlist/pulse_$$corner; \
	    echo "=== $$corner $$(test $$netlist = . && echo extracted || echo schematic)"; grep -h '^row ' $$run.log; \
	    figures=$$(tr ',' '\n' <$$run.log | grep -E '(peak_ratio|rise_ns|tau_[0-9]_ns)=' | tr -d ' ' | paste -sd' '); \
	    [ -n "$$figures" ] || { echo "no figures, see $$run.log"; status=1; }; \
	    echo "$$figures"; \
	done; done; exit $$status

# The same runs with the stage's wiring capacitance on one net group left
# out at a time, to rank the groups by what they cost (after extracted-pump)
SENSITIVITY_GROUPS  = a chain gates inner commands
SENSITIVITY_CORNERS = ss_cold ss_cold_bcs

extracted-sensitivity:
	@pids=""; for group in $(SENSITIVITY_GROUPS); do for corner in $(SENSITIVITY_CORNERS); do \
	    run=$(EXTRACTED)/without_$$group/pulse_$$corner; \
	    signoff sim $(EXTRACTED)/without_$$group/pulse_pump.toml pulse --schematic --corner $$corner \
	        --samples 0 --out $$run >$$run.log 2>&1 & pids="$$pids $$!"; \
	done; done; for pid in $$pids; do wait $$pid; done; status=0; \
	for group in $(SENSITIVITY_GROUPS); do for corner in $(SENSITIVITY_CORNERS); do \
	    figures=$$(tr ',' '\n' <$(EXTRACTED)/without_$$group/pulse_$$corner.log | \
	        grep -E '(peak_ratio|rise_ns)=' | tr -d ' ' | paste -sd' '); \
	    [ -n "$$figures" ] || status=1; \
	    echo "without $$group at $$corner: $${figures:-no figures}"; \
	done; done; exit $$status

# projected area of the pump: five stages in a row and the sequencer strip
.PHONY: area
area:
	tclsh analysis/pump_area.tcl netlist/pulse_pump.spice layout pump_stage

# hand analysis of the pump, on the last signoff run of the primitives
budget:
	@mkdir -p $(BUILD)
	@tclsh analysis/pump_budget.tcl >$(BUILD)/budget.txt || { rm -f $(BUILD)/budget.txt; exit 1; }
	@sed -n '/^summary/,$$p' $(BUILD)/budget.txt
	@echo "written $(BUILD)/budget.txt"

# hold droop from the leakage of the chain against the hold bench at tt, on
# the committed bias table; fails when the two differ by more than 1.5
.PHONY: hold-estimate hold-bias
hold-estimate:
	@mkdir -p $(BUILD)
	tclsh analysis/hold_estimate.tcl

# the bias table from a fresh run of the hold bench at tt
hold-bias:
	signoff sim signoff/pulse_pump.toml hold --schematic --corner tt --samples 0 --out $(BUILD)/sim_hold_tt
	tclsh analysis/hold_bias.tcl -run $(BUILD)/sim_hold_tt/spec/hold/tt_temp_27

# the pulse bench on the schematic over more mismatch samples than the rows
MC_SAMPLES = 300
mc:
	signoff sim signoff/pulse_pump.toml pulse --schematic --corner tt --samples $(MC_SAMPLES)

clean:
	rm -rf $(BUILD)
