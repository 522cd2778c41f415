# run from the repository root: make -f tb/extracted.mk extracted -j 8
# The ratio, convert and startup decks at every corner, power and supply at tt and the trim
# bench's 30 samples at ss_cold on the drawn core, extracted with capacitance only, the rest of
# the macro from its schematics (benches/extracted.toml); a ratio deck takes 9 to 29 minutes and
# a convert deck about an hour on one core, far longer than the sign-off allows (signoff/pending,
# extracted_core). signoff sim exits with 1 when a row is missed, which is a result to record;
# only a run that printed no line fails.
EXTRACTED_BUILD ?= build/extracted_runs
RESULT := doc/results/extracted.txt
# one core a run; the trim bench's samples run four at a time
SIM_JOBS = 1
$(EXTRACTED_BUILD)/trim-ss_cold.line: SIM_JOBS = 4
RUNS ?= $(foreach corner,tt ss_cold ff_hot,ratio-$(corner) ratio_2p-$(corner) ratio_30p-$(corner) convert-$(corner) startup-$(corner)) \
  power-tt supply-tt trim-ss_cold

# the ratio decks alone, for the drawn node
RATIO_RUNS := $(foreach corner,tt ss_cold ff_hot,ratio-$(corner) ratio_30p-$(corner))
RATIO_RESULT := doc/results/extracted_ratios.txt

.PHONY: extracted ratios built

extracted: $(RUNS:%=$(EXTRACTED_BUILD)/%.line)
	{ echo "# written by tb/extracted.mk (make -f tb/extracted.mk extracted): signoff sim benches/extracted.toml,"; \
	  echo "# the drawn core extracted with capacitance only, bias, threshold and level shifters from their schematics;"; \
	  echo "# each run's figures and row verdicts, as signoff sim printed them; runs: $(RUNS)"; \
	  echo "# 'on the schematic' in a row line is signoff sim's wording for runs in which some cells come from"; \
	  echo "# their schematics; each run's cells.spice holds the extracted cdc_core with its wiring capacitors"; \
	  cat $^; } > $(RESULT)
	cat $(RESULT)

built:
	$(MAKE) netlist layout

$(EXTRACTED_BUILD)/%.line: | built
	mkdir -p $(EXTRACTED_BUILD)
	bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	signoff sim benches/extracted.toml $$bench --corner $$corner -j $(SIM_JOBS) --out $(EXTRACTED_BUILD)/$* \
	  > $(EXTRACTED_BUILD)/$*.log 2>&1; \
	[ $$? -le 1 ] || { tail -20 $(EXTRACTED_BUILD)/$*.log; exit 1; }; \
	grep -E "^$$bench $$corner: |^row |^Not a sign-off" $(EXTRACTED_BUILD)/$*.log > $@ || { tail -20 $(EXTRACTED_BUILD)/$*.log; exit 1; }

ratios: $(RATIO_RUNS:%=$(EXTRACTED_BUILD)/%.line)
	{ echo "# written by tb/extracted.mk (make -f tb/extracted.mk ratios): signoff sim benches/extracted.toml,"; \
	  echo "# the drawn core extracted with capacitance only, bias, threshold and level shifters from their schematics;"; \
	  echo "# runs: $(RATIO_RUNS)"; \
	  echo "# extracted cdc_core: $$(grep -c '^[XM]' $(EXTRACTED_BUILD)/ratio-tt/cells/cdc_core/flat.spice) devices, $$(grep -c '^C' $(EXTRACTED_BUILD)/ratio-tt/cells/cdc_core/flat.spice) capacitors"; \
	  cat $^; } > $(RATIO_RESULT)
	cat $(RATIO_RESULT)
