KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# every drawn layout, for the rule checks; a block drawn elsewhere adds its own
DRAWN := $(SECTIONS:%=build/layout/%.gds)

.PHONY: layout
layout: $(DRAWN)

$(SECTIONS:%=build/layout/%.gds): build/layout/%.gds: layout/section.py layout/drawing.py spice/%.spice spice/capacitors.spice
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/section.py \
		-rd section=spice/$*.spice -rd capacitors=spice/capacitors.spice -rd output=$@

# the committed pictures of the layouts; a block drawn elsewhere adds its own
.PHONY: layout-plot
layout-plot: $(SECTIONS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@
