# run from the repository root: make -f tb/extracted.mk extracted -j 8
# The ratio decks on the drawn core, extracted with capacitance only, the rest of the macro from
# its schematics (benches/extracted.toml), one core a run; each run takes an hour or more, far
# longer than the sign-off allows (signoff/pending, extracted_core). signoff sim exits with 1
# when a row is missed, which is a result to record; only a run that printed no line fails.
EXTRACTED_BUILD ?= build/extracted_runs
RESULT := doc/results/extracted.txt
RUNS ?= $(foreach corner,tt ss_cold ff_hot,ratio-$(corner) ratio_2p-$(corner) ratio_30p-$(corner))

.PHONY: extracted built

extracted: $(RUNS:%=$(EXTRACTED_BUILD)/%.line)
	{ echo "# written by tb/extracted.mk (make -f tb/extracted.mk extracted): signoff sim benches/extracted.toml,"; \
	  echo "# the drawn core extracted with capacitance only, bias, threshold and level shifters from their schematics;"; \
	  echo "# each run's figures and row verdicts, as signoff sim printed them"; \
	  cat $^; } > $(RESULT)
	cat $(RESULT)

built:
	$(MAKE) netlist layout

$(EXTRACTED_BUILD)/%.line: | built
	mkdir -p $(EXTRACTED_BUILD)
	bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	signoff sim benches/extracted.toml $$bench --corner $$corner -j 1 --out $(EXTRACTED_BUILD)/$* \
	  > $(EXTRACTED_BUILD)/$*.log 2>&1; \
	[ $$? -le 1 ] || { tail -20 $(EXTRACTED_BUILD)/$*.log; exit 1; }; \
	grep -E "^$$bench $$corner: |^row |^Not a sign-off" $(EXTRACTED_BUILD)/$*.log > $@ || { tail -20 $(EXTRACTED_BUILD)/$*.log; exit 1; }
