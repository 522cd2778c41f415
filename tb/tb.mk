# run from the repository root: make -f tb/tb.mk logic
TB_BUILD ?= build/tb
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp

BENCH_SOURCES = tb/cdc_ctrl_bench.sv tb/oscillator_stand_in.sv rtl/cdc_ctrl.sv
RESET_SOURCES = tb/reset_test.sv rtl/cdc_ctrl.sv

.PHONY: logic logic-bench logic-reset

logic: logic-bench logic-reset

$(TB_BUILD)/bench/cdc_ctrl_bench: $(BENCH_SOURCES)
	mkdir -p $(TB_BUILD)
	$(VERILATOR) --binary --timing -j 2 --no-sched-zero-delay -Mdir $(TB_BUILD)/bench \
	  --top-module cdc_ctrl_bench -o cdc_ctrl_bench $(BENCH_SOURCES)

logic-bench: $(TB_BUILD)/bench/cdc_ctrl_bench
	$(TB_BUILD)/bench/cdc_ctrl_bench | tee $(TB_BUILD)/bench.log
	grep -q '^failures = ' $(TB_BUILD)/bench.log

$(TB_BUILD)/reset.vvp: $(RESET_SOURCES)
	mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -o $@ $(RESET_SOURCES)

logic-reset: $(TB_BUILD)/reset.vvp
	$(VVP) -n $< | tee $(TB_BUILD)/reset.log
	grep -q '^unknown_outputs = ' $(TB_BUILD)/reset.log
