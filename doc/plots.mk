# datasheet plots; the ratio plot needs a finished `signoff run signoff/alswap.toml`
PYTHON ?= python3
SIGNOFF_VALUES ?= build/signoff/alswap/spec/values.csv
PLOTS := doc/ratio_error.png doc/trim_transfer.png doc/code_spectrum.png

.PHONY: plots
.DELETE_ON_ERROR:

plots: $(PLOTS)

doc/ratio_error.png: $(SIGNOFF_VALUES) doc/results/model_linearity.csv doc/plots.py
	$(PYTHON) doc/plots.py ratio $(SIGNOFF_VALUES) doc/results/model_linearity.csv $@

doc/trim_transfer.png: doc/results/trim_sweep.csv doc/plots.py
	$(PYTHON) doc/plots.py trim $< $@

doc/code_spectrum.png: doc/results/model_spectrum.csv doc/plots.py
	$(PYTHON) doc/plots.py spectrum $< $@
