# run from the repository root: make -f tb/calibrate.mk calibrate-tt
CALIBRATION_BUILD ?= build/calibration_tt
RESULT := doc/results/calibration_tt.txt

.PHONY: calibrate-tt

# the whole search is simulated, about 58 ms of circuit time, which takes 82 to 86 minutes on one core
calibrate-tt:
	$(MAKE) netlist layout cosim
	signoff sim benches/calibrate.toml calibrate --corner tt --schematic --out $(CALIBRATION_BUILD) \
	  > $(CALIBRATION_BUILD).log 2>&1 || { tail -20 $(CALIBRATION_BUILD).log; exit 1; }
	grep -r -i -E 'time reversal|impossible delay|event is in the past|behind vtime|output in the past' \
	  $(CALIBRATION_BUILD).log $(CALIBRATION_BUILD); [ $$? = 1 ] \
	  || { echo 'the co-simulation took back a time, or its logs could not be read: the run is void'; exit 1; }
	line=$$(grep -E '^calibrate tt: ' $(CALIBRATION_BUILD).log) || { tail -20 $(CALIBRATION_BUILD).log; exit 1; }; \
	figure() { echo "$$line" | grep -oE "$$1=[-+.0-9e]+" | cut -d= -f2; }; \
	finished=$$(figure finished); errored=$$(figure errored); code=$$(figure code); ms=$$(figure calibration_ms); \
	[ "$$finished" = 1 ] && [ "$$errored" = 0 ] && [ -n "$$code" ] && [ -n "$$ms" ] || { echo "$$line"; exit 1; }; \
	{ echo "Power-up calibration at tt, schematic core with the controller RTL in co-simulation (5 pF on Cx)"; \
	  echo "run: make -f tb/calibrate.mk calibrate-tt, which runs signoff sim benches/calibrate.toml calibrate --corner tt --schematic"; \
	  echo "code found: $$code"; \
	  echo "time from the release of rst_n to the fall of busy: $$ms ms"; } > $(RESULT)
	cat $(RESULT)
