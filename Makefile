MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
BUILD := build
LAYOUT_SOURCES := $(wildcard cells/*.tcl) $(wildcard tiler/*.tcl)

all: $(BUILD)/gds/core16.gds $(BUILD)/netlist/core16.spice

$(BUILD)/gds/core16.gds: $(LAYOUT_SOURCES)
	mkdir -p $(BUILD)
	AKETRACK_BUILD=$(abspath $(BUILD)) magic -dnull -noconsole -rcfile $(MAGICRC) tiler/build.tcl > $(BUILD)/magic.log 2>&1 || { cat $(BUILD)/magic.log; exit 1; }

$(BUILD)/netlist/core16.spice: aketrack/core_netlist.py $(wildcard netlist/*.spice)
	$(PYTHON) -m aketrack.core_netlist --name core16 --rows 16 --columns 16 --cluster 8 --output $@

test: all
	$(PYTHON) -m pytest -q tests

# The second method for the median read current reads the values that signoff just measured.
signoff: all
	signoff run signoff/sram16.toml
	$(PYTHON) -m aketrack.cell_current_check --values $(BUILD)/signoff/sram16/spec/values.csv --folder $(BUILD)/cell_current_check

check: test signoff

clean:
	rm -rf $(BUILD)

.PHONY: all test signoff check clean
