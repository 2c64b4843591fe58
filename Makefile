# =============================================================================
# Makefile  Build, test and sign-off targets of rom256x16
# =============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := $(CURDIR)/build
TILE_CODE  ?= tests/cases/loadcases.hex

LEAVES     := $(basename $(notdir $(wildcard cells/xschem/*.sch)))
LEAF_SPICE := $(addprefix build/spice/,$(addsuffix .spice,$(LEAVES)))

CONFIGS    := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all deps netlist ctrl gen test signoff check clean model-records wire-fit

all: netlist ctrl gen layout

test: deps all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/; SIGNOFF FAIL or ERROR stops the target.
signoff: deps all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test
	$(MAKE) signoff

# -----------------------------------------------------------------------------
# Python packages of the benches and tests
# -----------------------------------------------------------------------------

deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q numpy pytest matplotlib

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

# -----------------------------------------------------------------------------
# Read control: yosys to kit cells, then SPICE
# -----------------------------------------------------------------------------

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

ctrl: build/ctrl/rom_ctrl.spice build/ctrl/rom_ctrl_gates.v

# The gate-level Verilog comes from the same cell list as the SPICE, so the
# logic bench's gate job simulates the netlist of the transistor benches.
build/ctrl/rom_ctrl.spice build/ctrl/rom_ctrl_gates.v &: rtl/rom_ctrl.sv rtl/rom_delay.sv \
    flow/synth.tcl flow/yosys2spice.py
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl > build/ctrl/yosys.log
	$(PYTHON) flow/yosys2spice.py build/ctrl/rom_ctrl.json --top rom_ctrl \
	  --cells $(STDCELL_SPICE) --ports "CLK CEN TEST A WLB PRE_B CLMP_B_E CLMP_B_O Y YB RDENB" \
	  -o build/ctrl/rom_ctrl.spice --verilog build/ctrl/rom_ctrl_gates.v

# -----------------------------------------------------------------------------
# Generated array and tile
# -----------------------------------------------------------------------------

gen: build/gen/rom_tile16x8.spice

# The drawn tile holds columns 48 to 55 of the load-case code, around the
# read bench's victims.
build/gen/rom_tile16x8.spice: $(TILE_CODE) rom/gen.py
	$(PYTHON) -m rom.gen $(TILE_CODE) build/gen --tile 6

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Drawn tile
# -----------------------------------------------------------------------------
# rom_gen writes the placement and the devices-only netlist with the tile's
# wire-load netlist. The LVS schematic drops the cparasitic wire loads, which
# the layout has no device for.

TILE_GDS    := build/gds/rom_tile16x8.gds
TILE_LVS    := build/layout/rom_tile16x8.spice
TILE_LEAVES := $(addprefix build/spice/,rom_cell0.spice rom_cell1.spice rom_pchclamp.spice rom_colmux4.spice)

.PHONY: layout layout-png

layout: $(TILE_GDS) $(TILE_LVS)

build/gen/tile_via2.csv build/gen/rom_tile16x8_devices.spice: build/gen/rom_tile16x8.spice ;

$(TILE_GDS): build/gen/tile_via2.csv layout/tile.py
	@mkdir -p build/gds
	klayout -zz -r layout/tile.py -rd placement_path=$< -rd gds_path=$@

$(TILE_LVS): $(TILE_LEAVES) build/gen/rom_tile16x8_devices.spice
	@mkdir -p build/layout
	sed '/cparasitic/d' $^ > $@

layout-png: doc/rom_tile16x8.png

doc/rom_tile16x8.png: build/gen/tile_via2.csv layout/tile.py
	@mkdir -p build/gds
	klayout -zz -r layout/tile.py -rd placement_path=$< -rd gds_path=$(TILE_GDS) -rd png_path=$@

# -----------------------------------------------------------------------------
# Drawn sense amplifier
# -----------------------------------------------------------------------------
# rom_sense is drawn by its own script; its LVS schematic is the leaf netlist,
# which has no wire loads. The offset bench simulates the schematic beside the
# extraction under the name rom_sense_sch.

SENSE_GDS := build/gds/rom_sense.gds
SENSE_SCH := build/layout/rom_sense_sch.spice

layout: $(SENSE_GDS) $(SENSE_SCH)
layout-png: doc/rom_sense.png

$(SENSE_GDS): layout/sense.py
	@mkdir -p build/gds
	klayout -zz -r layout/sense.py -rd gds_path=$@

$(SENSE_SCH): build/spice/rom_sense.spice
	@mkdir -p build/layout
	sed 's/^\.subckt rom_sense /.subckt rom_sense_sch /' $< > $@

doc/rom_sense.png: layout/sense.py
	@mkdir -p build/gds
	klayout -zz -r layout/sense.py -rd gds_path=$(SENSE_GDS) -rd png_path=$@

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
# Fit of rom_gen's bit-line loads: the drawn tile and three 32-row variants,
# extracted by Magic and measured by AC at tt (build/wire-fit). The fitted
# values go beside the constants in rom/gen.py by hand.

wire-fit: deps all
	$(PYTHON) -m benches.wire_fit

# Model records at every corner: the model bench's parameters, then the
# victim droop over victim and aggressor 0-cell counts with and without
# clamps (build/records). Results go in doc/design_notes.rst by hand.

model-records: deps all
	$(PYTHON) -m benches.records

# Every array address and both test rows at every column select on the whole
# macro at tt with the CRC-16 code, in eight chunks of 33 reads, three at a
# time (build/records/reads). Each chunk is one run of the read_chunk bench.

.PHONY: read-record

read-record: deps all
	$(PYTHON) -m benches.read_record
