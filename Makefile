KIT ?= sky130A
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build/sky130
CELLS := bjt_array mirror
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
TOOL_HOME := $(CURDIR)/build/home
LAYOUT_SOURCES := layout/cells.tcl layout/$(KIT).tcl layout/$(KIT)_sizes.tcl layout/build.tcl

.PHONY: all netlists structure cases test clean

BENCHES := dc tc line psrr noise startup

all: $(CELLS:%=$(BUILD)/%.gds) $(BUILD)/banba.spice $(BENCHES:%=$(BUILD)/benches/%.spice)

# LAYOUT
$(BUILD)/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD) $(TOOL_HOME)
	@rm -f $@
	HOME=$(TOOL_HOME) MIRLAW_KIT=$(KIT) MIRLAW_CELL=$* MIRLAW_OUT=$(BUILD) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > $(BUILD)/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# SCHEMATICS
netlists:
	tclsh netlist/cells.tcl $(KIT)

XSCHEM := HOME=$(TOOL_HOME) xschem -n -s -q -x --rcfile xschem/$(KIT)/xschemrc
SYMBOLS := $(wildcard xschem/symbols/$(KIT)/*.sym) $(wildcard xschem/*.sym)

BLOCK_CELLS := $(foreach cell,pstack nstack cap_array,netlist/$(KIT)/$(cell).spice)

$(BUILD)/banba.spice: xschem/banba.sch $(SYMBOLS) $(BLOCK_CELLS)
	@mkdir -p $(BUILD) $(TOOL_HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD) -N banba.xschem.spice $<
	cat $(BUILD)/banba.xschem.spice $(BLOCK_CELLS) > $@

$(BUILD)/benches/%.spice: xschem/benches/%.sch xschem/banba.sym
	@mkdir -p $(BUILD)/benches $(TOOL_HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(BUILD)/benches -N $*.spice $<

# STRUCTURE CHECK
structure: all
	$(PYTHON) rules/structure.py --kit $(KIT) --kind array --cell bjt_array \
		--units $$(tclsh layout/size_of.tcl $(KIT) bjt_units) $(BUILD)/bjt_array.gds
	$(PYTHON) rules/structure.py --kit $(KIT) --kind row --cell mirror $(BUILD)/mirror.gds

# TESTS
cases: all
	$(PYTHON) tests/cases/structure_cases.py $(BUILD) build/tests/cases

test: cases $(BENCHES:%=$(BUILD)/benches/%.spice)
	PYTHON=$(PYTHON) tclsh tests/all.tcl

clean:
	rm -rf build

# COEFFICIENT TABLES
# Long runs of 200 samples each, whose tables are committed. FORCE reruns
# every table, because a table has no prerequisite that make could compare.
TABLES := tables/sky130A/pfet_g5v0d10v5.tcl tables/sky130A/nfet_g5v0d10v5.tcl \
	tables/sky130A/pnp_05v5.tcl tables/sky130A/res_xhigh_po.tcl \
	tables/ihp-sg13g2/sg13_hv_pmos.tcl tables/ihp-sg13g2/sg13_hv_nmos.tcl \
	tables/ihp-sg13g2/npn13G2.tcl tables/ihp-sg13g2/rppd.tcl

.PHONY: tables FORCE
tables: $(TABLES)

tables/%.tcl: FORCE
	bin/mirlaw characterize -kit $(word 1,$(subst /, ,$*)) -dev $(word 2,$(subst /, ,$*)) -samples 200 -seed 1

FORCE:

# SIZE RECORD
# The full search of size, every simulation run, written as the record that
# the test size-regenerates replays. Rerun it when a change of the design
# or of the benches makes CI simulate much of the search again.
.PHONY: size-record
size-record:
	bin/mirlaw size -kit sky130A -spec spec/banba.tcl -out build/size_record -record tests/cases/size_replay_sky130A.txt

# SHORT CHARACTERIZE RUNS
# 20 samples of one device per kit, held against the committed tables.
.PHONY: characterize-short test-fit
characterize-short:
	tclsh tools/characterize_short.tcl sky130A pfet_g5v0d10v5 20 5
	tclsh tools/characterize_short.tcl ihp-sg13g2 sg13_hv_pmos 20 5

test-fit:
	tclsh tests/all.tcl characterize
