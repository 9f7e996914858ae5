MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
BUILD := build
LAYOUT_SOURCES := $(wildcard cells/*.tcl) $(wildcard tiler/*.tcl)
ROW_CELLS := logic_inv logic_nand2 delay_inv buffer_inv predecode row_driver row_periphery
ROW_GDS := $(ROW_CELLS:%=$(BUILD)/gds/%.gds)
ENABLE_CELLS := enable_drivers core16_rows
ENABLE_GDS := $(ENABLE_CELLS:%=$(BUILD)/gds/%.gds)

all: $(BUILD)/gds/core16.gds $(BUILD)/gds/precharge.gds $(BUILD)/gds/sense_amp.gds $(ROW_GDS) $(ENABLE_GDS) $(BUILD)/netlist/core16.spice $(BUILD)/netlist/core16_rows.spice $(BUILD)/reduced/core16.spice $(BUILD)/reduced/core16_rows.spice

$(BUILD)/gds/core16.gds: $(LAYOUT_SOURCES)
	mkdir -p $(BUILD)
	AKETRACK_BUILD=$(abspath $(BUILD)) magic -dnull -noconsole -rcfile $(MAGICRC) tiler/build.tcl > $(BUILD)/magic.log 2>&1 || { cat $(BUILD)/magic.log; exit 1; }

# one Magic run writes every cell
$(BUILD)/gds/strap.gds $(BUILD)/gds/precharge.gds $(BUILD)/gds/sense_amp.gds $(ROW_GDS) $(ENABLE_GDS): $(BUILD)/gds/core16.gds

$(BUILD)/netlist/core16.spice: aketrack/core_netlist.py $(wildcard netlist/*.spice)
	$(PYTHON) -m aketrack.core_netlist --name core16 --rows 16 --columns 16 --cluster 8 --output $@

$(BUILD)/netlist/core16_rows.spice: aketrack/core_netlist.py $(wildcard netlist/*.spice)
	$(PYTHON) -m aketrack.core_netlist --name core16_rows --core core16 --rows 16 --columns 16 --cluster 8 --output $@

# signoff extract refuses a configuration whose reduced netlists are not
# built yet, so the variables are emptied here to get signoff's own netlist.
$(BUILD)/extracted/core16.spice: $(BUILD)/gds/core16.gds $(BUILD)/netlist/core16.spice
	signoff extract signoff/sram16.toml core16 -D reduced= -D reduced_rows=

$(BUILD)/extracted/core16_rows.spice: $(BUILD)/gds/core16_rows.gds $(BUILD)/netlist/core16_rows.spice
	signoff extract signoff/sram16.toml core16_rows -D reduced= -D reduced_rows=

$(BUILD)/extracted/sense_amp.spice: $(BUILD)/gds/sense_amp.gds netlist/sense_amp.spice
	signoff extract signoff/sram16.toml sense_amp -D reduced= -D reduced_rows=

$(BUILD)/reduced/core16.spice: $(BUILD)/extracted/core16.spice aketrack/extract/rc_reduce.py
	$(PYTHON) -m aketrack.extract.rc_reduce $< $@ --cell core16

# Every net but the data cells' storage nodes is kept whole, and so is VDD.
# The periphery's drivers draw their current through VDD's short pieces, and
# merging them made the wordline 10 ps early against signoff's netlist, and
# gathering the periphery nets' couplings moved the enable lines by 1 ps.
$(BUILD)/reduced/core16_rows.spice: $(BUILD)/extracted/core16_rows.spice aketrack/extract/rc_reduce.py
	$(PYTHON) -m aketrack.extract.rc_reduce $< $@ --cell core16_rows --keep-short --keep-matching '(?!xcore_xr[0-9]+c[0-9]+_qb?$$).*'

test: all
	$(PYTHON) -m pytest -q tests

# signoff's lvs refuses a cell that holds no device, so the strap's ports are
# matched here.
layout_check: $(BUILD)/gds/core16.gds $(BUILD)/gds/strap.gds
	$(PYTHON) -m aketrack.checks.xor_check $<
	$(PYTHON) -m aketrack.checks.strap_check $< --pitch 8
	$(PYTHON) -m aketrack.checks.port_check $(BUILD)/gds/strap.gds --cell strap --schematic netlist/strap.spice --folder $(BUILD)/port_check

# The second method for the median read current reads the values that signoff
# just measured. The read-aware netlists that the benches build from the
# reduced ones are held to signoff's own netlists after it.
signoff: all $(BUILD)/extracted/sense_amp.spice
	signoff run signoff/sram16.toml
	$(PYTHON) -m aketrack.benches.offset_point --netlist $(BUILD)/extracted/sense_amp.spice --folder $(BUILD)/offset_point
	$(PYTHON) -m aketrack.benches.sink_table --runs $(BUILD)/signoff/sram16/spec/cells --check benches/offset_sinks.csv
	$(PYTHON) -m aketrack.benches.cell_current_check --runs $(BUILD)/signoff/sram16/spec/cells --folder $(BUILD)/cell_current_check
	$(PYTHON) -m aketrack.extract.rc_compare --reference $(BUILD)/extracted/core16.spice --reduced $(BUILD)/reduced/core16.spice --reference-rows $(BUILD)/extracted/core16_rows.spice --reduced-rows $(BUILD)/reduced/core16_rows.spice --folder $(BUILD)/rc_compare
	$(PYTHON) -m aketrack.study.tracking --runs $(BUILD)/signoff/sram16/spec/cells --output $(BUILD)/tracking/core16.rst

check: test layout_check signoff

clean:
	rm -rf $(BUILD)

.PHONY: all test layout_check signoff check clean
