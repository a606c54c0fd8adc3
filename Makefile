PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := transconductor current_mirror inverter_stage
SECTIONS := section1 section2 section3
EXTRACTED := $(SECTIONS:%=build/extracted/%.spice) build/extracted/output_stage.spice

.PHONY: all cells test clean main
all: cells build/palm_control.vvp layout model

cells: $(CELLS:%=build/cells/%.spice) $(SECTIONS:%=build/cells/%.spice) $(SECTIONS:%=build/cells/%_design.spice)

$(SECTIONS:%=build/cells/%.spice): build/cells/%.spice: spice/%.spice spice/capacitors.spice scripts/section_netlist.py
	$(PYTHON) scripts/section_netlist.py $< spice/capacitors.spice $@

# each section as designed, before layout, for comparison runs
$(SECTIONS:%=build/cells/%_design.spice): build/cells/%_design.spice: spice/%.spice palm/synthesis.py scripts/section_netlist.py
	$(PYTHON) scripts/section_netlist.py --design $< spice/capacitors.spice $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch scripts/subckt_defaults.py
	mkdir -p "$(HOME)/.xschem" build/cells
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells --tcl "set top_is_subckt 1" $< > build/cells/$*.log 2>&1 || true
	$(PYTHON) scripts/subckt_defaults.py $< $@

-include mk/logic.mk
-include mk/layout.mk
-include mk/output_stage.mk
-include mk/rulecheck.mk
-include mk/model.mk
-include mk/flow.mk
-include mk/datasheet.mk

test: all rulecheck
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# the drawn blocks extracted as signoff extracts them, for plain runs
$(SECTIONS:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds build/cells/%.spice
	signoff extract signoff/$*.toml $*

build/extracted/output_stage.spice: build/layout/output_stage.gds spice/output_stage.spice build/cells/inverter_stage.spice
	signoff extract signoff/output_stage.toml output_stage

# the whole filter at tt in both ranges, trimmed, with every drawn block extracted, and its
# response plot
main: all $(EXTRACTED)
	PALM_VIEW=extracted $(PYTHON) scripts/main_job.py
