KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# every drawn layout, for the rule checks; a block drawn elsewhere adds its own
DRAWN := $(SECTIONS:%=build/layout/%.gds)

.PHONY: layout
layout: $(DRAWN)

$(SECTIONS:%=build/layout/%.gds): build/layout/%.gds: layout/section.py spice/%.spice spice/capacitors.spice
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/section.py \
		-rd section=spice/$*.spice -rd capacitors=spice/capacitors.spice -rd output=$@

# the committed picture of the layout
.PHONY: layout-plot
layout-plot: build/layout/section1.gds
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py
