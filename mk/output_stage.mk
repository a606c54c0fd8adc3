KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: build/layout/output_stage.gds
DRAWN += build/layout/output_stage.gds
layout-plot: doc/output_stage_layout.png

build/layout/output_stage.gds: layout/output_stage.py layout/drawing.py spice/output_stage.spice
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/output_stage.py \
		-rd netlist=spice/output_stage.spice -rd output=$@
