# layout is also a folder name, so it must stay phony to be remade
.PHONY: rulecheck layout

# the report is written first and shown after, so the recipe keeps the exit status
rulecheck: layout
	mkdir -p build/layout
	$(PYTHON) layout/rulecheck.py $(DRAWN) > build/layout/rulecheck.txt 2>&1; \
	status=$$?; cat build/layout/rulecheck.txt; exit $$status
