# =============================================================================
# Makefile  Build, test and sign-off targets of rom256x16
# =============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := $(CURDIR)/build
CODE       ?= tests/cases/crc16.hex

LEAVES     := $(basename $(notdir $(wildcard cells/xschem/*.sch)))
LEAF_SPICE := $(addprefix build/spice/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist clean

all: netlist

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
# xschem writes a top-level schematic with its .subckt lines commented out, so
# they are restored here; the title comment and .end are dropped.

netlist: $(LEAF_SPICE)

build/spice/%.spice: cells/xschem/%.sch cells/sym/rom_nmos.sym cells/sym/rom_pmos.sym
	@mkdir -p build/spice/raw $(HOME)/.xschem
	cd cells/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(BUILD)/spice/raw -N $*.spice $*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  -e '/^\*\*.*sch_path/d' build/spice/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

clean:
	rm -rf build
