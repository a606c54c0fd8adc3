KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: build/layout/section1.gds

build/layout/section1.gds: layout/section1.py spice/section1.spice spice/capacitors.spice
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/section1.py \
		-rd section=spice/section1.spice -rd capacitors=spice/capacitors.spice -rd output=$@

# the committed picture of the layout
.PHONY: layout-plot
layout-plot: build/layout/section1.gds
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py
