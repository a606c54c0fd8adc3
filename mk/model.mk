OPENVAF ?= openvaf
JOBS ?= 6
MODEL_BLOCKS := transconductor current_mirror

.PHONY: model
model: $(MODEL_BLOCKS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# long records on the model, with every drawn block extracted: cutoff over every gm_code at
# the five corners in both ranges (q_code at the corner's trimmed code), and cutoff over
# temperature at tt's trimmed codes. a few points also run the transistors' ac to give the
# model's error there. results and failures go to runs/model/
.PHONY: model-codes model-temperature
model-codes: all $(EXTRACTED)
	PALM_VIEW=extracted $(PYTHON) scripts/model_sweep.py codes --output runs/model -j $(JOBS)

model-temperature: all $(EXTRACTED)
	PALM_VIEW=extracted $(PYTHON) scripts/model_sweep.py temperature --output runs/model -j $(JOBS)
