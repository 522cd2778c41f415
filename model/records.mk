# error model records: block runs of the model bench at the corners, then the tables of model/records.py
# signoff sim exits with 1 when a row is missed at a corner it does not hold, which these runs
# reach on purpose; a run that gave no parameters is listed by model/records.py in model_runs.csv
MODEL_CONFIG ?= signoff/alswap.toml
MODEL_RUNS := build/model_records
MODEL_JOBS ?= 2

.PHONY: model-records

model-records: netlist build/netlist/cdc_core.spice
	rm -rf $(MODEL_RUNS)
	signoff sim $(MODEL_CONFIG) model --corner tt,ss_cold,ff_hot --schematic --samples 2 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/corners || [ $$? -eq 1 ]
	signoff sim $(MODEL_CONFIG) model --corner tt --schematic --samples 2 --at temp=0,27,70 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/grid || [ $$? -eq 1 ]
	signoff sim $(MODEL_CONFIG) model --corner ss_cold --schematic --samples 30 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/seeds || [ $$? -eq 1 ]
	$(PYTHON) -m model.records $(MODEL_RUNS) doc/results
