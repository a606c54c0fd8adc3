# Datasheet figures from plain runs at tt outside signoff, in build/runs/<target>. Each run
# takes every drawn block extracted (PALM_VIEW=extracted): the three sections and the output
# stage.
.PHONY: signal-level noise dynamic-range datasheet-plots

DATASHEET_INPUTS := all $(EXTRACTED)

# stage-by-stage passband gain and the full-scale input, 10 MHz range at codes 17/14, from
# transistors with the drawn blocks extracted (runs/signal_level)
signal-level: $(DATASHEET_INPUTS)
	PALM_VIEW=extracted $(PYTHON) scripts/signal_level.py

# integrated output noise, its largest blocks and the input-referred figure, both ranges at the
# trimmed codes, from .noise of transistors with the drawn blocks extracted (runs/noise,
# doc/noise_tt.png)
noise: $(DATASHEET_INPUTS)
	PALM_VIEW=extracted $(PYTHON) scripts/noise.py

# output level at HD3 -35 dBc and the dynamic range at it and at full scale, 10 MHz range at
# codes 17/14, from transient runs of transistors with the drawn blocks extracted
# (runs/dynamic_range).
# It reruns both records above, whose full-scale input and noise it takes
dynamic-range: signal-level noise
	PALM_VIEW=extracted $(PYTHON) scripts/dynamic_range.py

# doc/wakeup_tt.png from a transient of transistors with the drawn blocks extracted and the
# control rtl under d_cosim, and doc/wakeup_sequence.png from rtl/palm_control.sv alone under Icarus
datasheet-plots: $(DATASHEET_INPUTS)
	PALM_VIEW=extracted $(PYTHON) scripts/datasheet_plots.py
