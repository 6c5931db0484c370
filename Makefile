# ------------------------------------------------------------------------------
# Makefile   layouts, netlists, tests and sign-off of aalprim
# ------------------------------------------------------------------------------

PDK      = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

MAGICRC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD    = build

.PHONY: all layout netlist check signoff clean

all: layout netlist

layout:
	rm -rf $(BUILD)/mag
	mkdir -p $(BUILD)/mag
	MAG_OUT=$(BUILD)/mag $(MAGIC) magic/build_primitives.tcl </dev/null

netlist:
	mkdir -p $(BUILD)/netlist
	tclsh netlist/write_primitives.tcl $(BUILD)/netlist

clean:
	rm -rf $(BUILD)
