CELLS := cdc_bias cdc_vth cdc_osc cdc_trim cdc_trim_pinned cdc_swap cdc_ls
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

# xschem writes state under HOME, and runs started together can fail without it
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist layout picture schematic-picture cosim logic flow test trim-sweep crossings check clean
.DELETE_ON_ERROR:

all: netlist layout cosim test

netlist: $(NETLISTS)

# no global labels (vdd.sym, gnd.sym): they would join the supplies of every copy of a block
build/netlist/%.spice: xschem/%.sch xschemrc | build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	grep -q '^\.subckt $* ' $@
	! grep -qi '^\.global' $@

# drawn core, and the schematic that LVS holds it to
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdc_core.gds build/netlist/cdc_core.spice

build/layout/cdc_core.gds: layout/cdc_core.tcl
	mkdir -p build/layout
	$(MAGIC) layout/cdc_core.tcl > build/layout/cdc_core.log 2>&1 || (tail -20 build/layout/cdc_core.log; exit 1)
	test -s $@

build/netlist/cdc_core.spice: build/netlist/cdc_osc.spice build/netlist/cdc_trim.spice build/netlist/cdc_trim_pinned.spice build/netlist/cdc_swap.spice spice/cdc_core.spice
	cat $^ > $@

picture: doc/cdc_core_layout.png

doc/cdc_core_layout.png: build/layout/cdc_core.gds layout/picture.py
	$(or $(PYTHON_EXE),$(PYTHON)) layout/picture.py $< $@

# the oscillator's schematic for the datasheet, through xschem's svg export and rsvg-convert
schematic-picture: doc/cdc_osc.png

doc/cdc_osc.png: xschem/cdc_osc.sch xschemrc doc/schematic_picture.py
	$(PYTHON) doc/schematic_picture.py $< $@ 4000

include doc/plots.mk

cosim: build/cosim/cdc_ctrl.vvp

build/cosim/cdc_ctrl.vvp: tb/cdc_ctrl_cosim.sv rtl/cdc_ctrl.sv | build/cosim
	iverilog -g2012 -o $@ $^

build/netlist build/cosim $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

logic:
	$(MAKE) -f tb/tb.mk logic

flow:
	bash flow/run.sh

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every trim code over 30 mismatch seeds at ss_cold, and once without mismatch at three corners,
# kept out of check for its length
trim-sweep: netlist
	$(PYTHON) benches/trim_sweep.py --corner ss_cold --seeds 30 --jobs 2 --nominal tt,ss_cold,ff_hot --out doc/results/trim_sweep.csv

# each block's shortest benches at the corners beyond the sign-off's, on the schematic
CROSSINGS := ss_high_supply,ff_low_supply,ss_passives_low,ff_passives_high

crossings: netlist build/netlist/cdc_core.spice
	signoff sim benches/crossings.toml startup comparator convert --corner $(CROSSINGS) --schematic -j 4 --out build/crossings
	signoff sim benches/crossings.toml trim --corner $(CROSSINGS) --schematic --samples 2 -j 4 --out build/crossings_trim

include model/records.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
