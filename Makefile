KIT ?= sky130A
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build/sky130
CELLS := bjt_array mirror
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
TOOL_HOME := $(CURDIR)/build/home
LAYOUT_SOURCES := layout/cells.tcl layout/$(KIT).tcl layout/build.tcl

.PHONY: all netlists structure cases test clean

all: $(CELLS:%=$(BUILD)/%.gds)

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

# STRUCTURE CHECK
structure: all
	$(PYTHON) rules/structure.py --kit $(KIT) --kind array --cell bjt_array \
		--units $$(tclsh layout/size_of.tcl $(KIT) bjt_units) $(BUILD)/bjt_array.gds
	$(PYTHON) rules/structure.py --kit $(KIT) --kind row --cell mirror $(BUILD)/mirror.gds

# TESTS
cases: all
	$(PYTHON) tests/cases/structure_cases.py $(BUILD) build/tests/cases

test: cases
	PYTHON=$(PYTHON) tclsh tests/all.tcl

clean:
	rm -rf build
