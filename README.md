# alswap-cdc

alswap-cdc is a capacitance-to-digital converter hard macro on SKY130 for a harvested humidity and proximity sensor. It reads an off-chip sensor of 2 to 30 pF, pad included, against an on-chip 2 pF MIM reference, from an unregulated 0.9 to 1.8 V supply with no bandgap or regulator, over 0 to 70 C.

Two matched ramp-and-reset oscillators charge the reference and the sensor with mirrored 20 nA currents to a threshold of VDD/3. The controller counts n reference periods inside a window of M sensor periods, so n = M·Cx/Cref, and the count does not depend on VDD, temperature or the absolute current. A swap matrix lets either oscillator charge either capacitor, so that at start-up each is timed on the reference against the 1 MHz clock and a 5-bit current trim on B is searched until the two agree.

```
 vdd ─┬─────────────┬──────────────────────────────┐
      │             │                              │
  cdc_bias ──vpb,vpt──► cdc_osc A ◄── cdc_trim (code 16)
   start-up         │   comparator, reset pulse, output pulse
      │   cdc_vth ──vth, vcas──► both oscillators  │
      │             │                              │
      │         cdc_osc B ◄── cdc_trim ◄── trim[4:0]
      │             ║ ║  charge and sense lines    │
      │         cdc_swap ── cref (cap_mim_m3_1, 2 pF)
      │             ║  └─ cx pad (2 to 30 pF off chip)
      │       out_a, out_b (vdd domain)            │
      └──vnb──► cdc_ls ×2 ──► osc_a, osc_b (vaon domain)
                                │
              cdc_ctrl (SystemVerilog, vaon, clk 1 MHz)
              counters, calibration search, enables, selects, trim
```

## Results

Figures of the schematic core in ngspice, with the controller in co-simulation where named, from the sign-off run of `bash .ci/run` with an empty HOME on the present tree (19.0 minutes on 8 cores, 126.2 minutes of processor time by /usr/bin/time, run on 2f3e200; its figures equal those of the run on a848b01 value for value, and the same benches on 836fc18 took 53.2 minutes and 350.9 minutes of user and system time). No figure in this table comes from an extracted layout: the alswap benches on the extracted core are pending (extracted_core). The drawn core's own figures are under Layout of the core, and the converter decks on it under Runs on the extracted core.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| convert_tt, convert_corners: code minus 16 Cx/Cref (code) | ±1.5 counts (tt), ±2 | +0.50 (40) | -0.49 (35) | -0.95 (44) | convert |
| ratio_5p: Tx/Tref at 5 pF | ±1.5% | -0.79% | -0.63% | -1.04% | ratio |
| ratio_2p (project row) | ±2.0% | +0.00% | +0.14% | -0.18% | ratio_2p |
| ratio_30p (project row) | ±2.0% | -1.24% | -1.28% | -1.49% | ratio_30p |
| node_capacitance (project row) | 12 fF | 7.54 fF | 9.18 fF | 8.32 fF | ratio_30p |
| comparator_delay (row at ss_cold) | 0.8% of Tref | | 0.094% | | comparator |
| reset_residual at 30 pF (project row, pending) | ±0.01% of vth | -0.173% | -0.131% | -0.202% | comparator |
| vth_kick (ratio 15.03) | 0.2 mV | 0.032 mV | 0.029 mV | 0.037 mV | pair |
| trim_in_range, trim_residual, trim_spread (30 seeds) | 1, ±0.5%, reported | | 30 in range, -0.280% to +0.303%, sigma 1.74% | | trim |
| bias_startup | 200 µs | 147.0 µs | 167.8 µs | 112.4 µs | startup |
| crossing_leak, crossing_lsb | 12.5 pA, 0.9 to 1.1 units | | | 1.24 pA, 1.054 | crossing |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | | | logic |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | 894.56 ns, 0.146 ns, 0 (bash flow/run.sh on the controller) | | | flow |
| supply_ratio: Tx/Tref at 5 pF from 0.9 V to 1.8 V (fails on the drawn core) | ±0.5% | +0.17% (schematic) | | | supply |
| power at 1.8 V, 10 pF | 12 µW | 6.32 µW | | | power |

Figures of the error model (doc/model.rst), with its parameters from block runs on the schematic at each corner and 10 mismatch samples, from the same sign-off run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| read_5p: 5 pF at M = 128 after calibration | 320 ± 8 counts | 317 to 319 | 317 to 319 | 315 to 318 | model |
| sndr, sndr_stretch (stretch) | 50 dB, 58 dB | 62.9 to 63.8 dB | 61.7 to 62.7 dB | 64.1 to 65.2 dB | model |
| model_agreement, model_agreement_2p, model_agreement_30p: model minus transistors on Tx/Tref at 5, 2 and 30 pF | ±0.3% | +0.015%, -0.002%, +0.029% | | | agree |
| read_2p (project row): calibrated read against Cx/Cref | ±2.5% | -0.62% to +0.18% | -0.04% to +0.85% | -0.91% to -0.18% | model |
| read_5p_model (project row) | ±2.5% | -0.90% to -0.27% | -1.24% to -0.53% | -1.70% to -0.59% | model |
| read_30p (project row; parameters from the schematic core, misses on the drawn core) | ±2.5% | -1.59% to -0.98% | -1.70% to -1.04% | -2.19% to -1.26% | model |
| cross_supply (project row at ss_cold), cross_supply_hot (project row at ff_hot): chopped 30 pF read, calibrated at one supply limit and read at the other; parameters from the schematic core, misses on the drawn core | ±2.5% | | -1.52% to -1.19% | -2.37% to -2.01% | model |

On the former design, with the thermometer trim, the former mirror and cascode and the comparator of W/L 10, one power-up calibration on transistors at tt, the schematic core with the controller's RTL in co-simulation and 5 pF on Cx, found code 16 with busy low 57.98 ms after the release of rst_n, and its logs hold no time reversal of the co-simulation (`make -f tb/calibrate.mk calibrate-tt`, 86 minutes on one core beside other runs, doc/results/calibration_tt.txt).

Rows in `signoff/pending` are not met or not built yet, each with its reason; `make check` prints that list before it runs the sign-off.

## Blocks

| Block | Source | Function |
|---|---|---|
| cdc_bias | xschem/cdc_bias.sch | subthreshold beta multiplier in res_xhigh_po with a start-up leg; gate lines vpb (20 nA mirrors), vpt (comparator tails) and vnb (level shifters) |
| cdc_vth | xschem/cdc_vth.sch | res_xhigh_po divider with taps at VDD/3 (vth) and VDD/4 (vcas), about 160 pF of accumulation-mode decoupling on vth |
| cdc_osc | xschem/cdc_osc.sch | pfet_01v8_lvt mirror of four devices (W 32.4 µm, L 6 µm, 36 units each) behind one L 3 µm cascode, PMOS-input five-transistor comparator near 1.2 µA whose pair (W 28 µm, L 0.7 µm) has each n-well on a source follower of its own gate, reset pulse timer, an output pulse of about 5 µs a period, and a park path that carries the mirror current to ground while the oscillator is off, so that an enable does not kick vpb |
| cdc_trim | xschem/cdc_trim.sch | five binary-weighted pfet_01v8_lvt devices of 1, 2, 4, 8 and 16 units (L 20 µm, L 18.2 µm for bit 4), each behind its own standard-threshold switch in its own well, three inverters from vdd on each bit, about 0.62% a step |
| cdc_trim_pinned | xschem/cdc_trim_pinned.sch | A's five trim devices and switches, the same as cdc_trim with the switches tied at code 16 and no inverters |
| cdc_swap | xschem/cdc_swap.sch | transmission-gate crossbar for the charge and sense lines, and the same reset path on each capacitor: a wide switch that opens first and a small hold switch released 50 to 80 ns later by two vpt units |
| cdc_ls | xschem/cdc_ls.sch | current-mode up-shifter into the always-on domain |
| cdc_core | layout/cdc_core.tcl, spice/cdc_core.spice | both oscillators, both trim arrays with B's bit inverters, the swap matrix, both reset paths and Cref, drawn in Magic about one axis with B's half the mirror image of A's; the SPICE file is the schematic that LVS holds the drawing to |
| alswap_cdc | spice/alswap_cdc.spice | core, bias, threshold and level shifters |
| cdc_ctrl | rtl/cdc_ctrl.sv | counters, conversion sequence, calibration search, time-outs (doc/controller.rst) |

Every device in the oscillator domain has L of 0.35 µm or more, and no own subcircuit carries m=. Controls from the always-on domain pass an inverter pair supplied from vdd inside the block they enter.

## Layout of the core

The core is drawn by one Magic script, layout/cdc_core.tcl, from the kit's device generators, and written to build/layout/cdc_core.gds by `make layout` (2 s). It is drawn about a vertical axis: every item of A is placed left of it and B's twin is drawn as its mirror image, so that the lines of A and B have the same lengths and neighbours. Its rows are, from the top:

- B's bit inverters; A's trim switches are tied to the rails at code 16 and need none;
- the mirrors as a cross-quad over two rows, A's four devices at the places (-3, top), (1, top), (-1, bottom) and (3, bottom) and B's at the mirror places, so both centroids are the quad's centre, with a dummy at each row end;
- between the mirror rows, both trim arrays, bit 4 nearest the axis and each switch beside its bit;
- both oscillators, each with its comparator (the threshold side of the pair split in two wells about the sense side, each follower beside its side), then the four swap gates of its charge and sense lines, then its charge and park paths towards the axis;
- the swap selects and the reset gating of both sides around Cref, which sits on the axis;
- the reset paths of Cref and Cx, drawn by one procedure and mirrored about the axis.

A net that stays within one row runs on a third-metal track inside that row, at the height of its own contacts where that is free, so that the ramp lines, the comparator's output and the nodes that a vpt unit charges get short wires. Nets that leave their row take a third-metal track in the channel below the row, where a net of A and its twin of B share a track, and climb fourth-metal trunks placed as mirrored pairs. The bias lines vpb, vpt, vth and vcas run farthest from the row between vdd and vss, so that no switching line runs beside them. doc/cdc_core_layout.png is drawn from the GDS by `make picture`.

signoff/cdc_core.toml holds the drawing checks and one row on the core alone (benches/core.sp: B's period over A's, each in turn on Cref at code 16, with bias and threshold from their schematics), simulated without the KLU solver (doc/design_notes.rst, Extracted decks and the KLU solver). Figures from `signoff run signoff/cdc_core.toml` on the present tree (SIGNOFF PASS, 172 s on three cores), extracted with capacitance only, with the wiring summed by layout/wiring.py over the extracted cdc_core of that run:

| Item | Figure |
|---|---|
| area (bounding box) | 172,450 µm² (699.7 µm by 246.5 µm); the comparator's tail of 48 fingers sets the width |
| devices and capacitors of the extraction | 395 and 1,145 |
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS against build/netlist/cdc_core.spice | match |
| wiring on cref, cx | 145.4 fF (about 87 fF of it Magic's overlap inside the kit's MIM), 50.1 fF |
| wiring on chg_a, sns_a, chg_b, sns_b | 4.2, 16.8, 4.2, 16.8 fF; 6.0 fF of each sense line couples to its follower's well, which moves with it |
| wiring on isum_a, isum_b | 84.2, 86.6 fF, of which 28.1 and 27.6 fF to vpb |
| core_period_match (limit ±0.31%, half a trim step) | -0.031% tt, +0.061% ss_cold, -0.001% ff_hot |
| A's period on Cref at code 16 | 48.3 µs tt, 52.7 µs ss_cold, 42.0 µs ff_hot |

`python3 layout/wiring.py NETLIST NET...` sums the capacitance of nets in an extracted netlist, such as build/signoff/cdc_core/netlists/cdc_core.spice after a sign-off run. The planted fault tests/faults/dummy_column.patch pastes the dummy line over the outer mirror device of each row, so that each mirror keeps two of its four devices, and is caught by LVS.

### Runs on the extracted core

The converter decks with the drawn core extracted with capacitance only (395 devices, 1,145 capacitors), and bias, threshold and level shifters from their schematics. The ratio decks at 5 pF and 30 pF come from `make -f tb/extracted.mk ratios` (doc/results/extracted_ratios.txt); the startup and 2 pF decks at every corner, and the convert and power decks at tt, from `make -f tb/extracted.mk extracted` (doc/results/extracted.txt, whose header names the runs it holds; the convert deck at ss_cold and ff_hot and the trim bench were not run on this drawing). The sign-off's alswap configuration still simulates the schematic core, and these figures stand in signoff/pending under extracted_core. `signoff sim --corner` judges every row of a bench at the corner it is given, and its row lines say 'on the schematic' whenever some cells come from their schematics.

The 5 pF and 30 pF ratios miss: B's node figure reads 29 to 31 fF against the 20 fF budget, and Tref and Tx carry fixed time from the wiring of the comparator chain and the reset paths, which the schematic does not have (doc/design_notes.rst, Ramp node on the drawn core). The same fixed time makes supply_ratio fail on the drawn core: at tt and code 16, Tx/Tref at 5 pF changes by more than ±0.5% from 0.9 V to 1.8 V, because the fixed time weighs about twice as much at 0.9 V, where the periods are about half as long.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ratio_5p: Tx/Tref at 5 pF | ±1.5% | -1.54% | -1.62% | -1.77% |
| ratio_2p (project row) | ±2.0% | +0.17% | +0.44% | -0.01% |
| ratio_30p (project row) | ±2.0% | -2.59% | -2.85% | -2.87% |
| B's node figure (ratio_30p) | 20 fF budget | 29.2 fF | 29.8 fF | 30.5 fF |
| convert_tt: code minus 16 Cx/Cref (code) | ±1.5 counts | -0.52 (37) | not run | not run |
| supply_ratio: Tx/Tref at 5 pF from 0.9 V to 1.8 V | ±0.5% | fails | | |
| bias_startup | 200 µs | 152.5 µs | 173.6 µs | 116.8 µs |
| power at 1.8 V, 10 pF | 12 µW | 6.38 µW | | |
| A's period on Cref at code 16 (ratio deck) | | 48.3 µs | 52.7 µs | 42.0 µs |

## Building and testing

The test command is

    make check

It netlists the schematics with xschem, draws the core in Magic, compiles the controller for co-simulation, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs the distribution packages it needs and calls it. The other targets are not part of `make check`.

| Target | What it does |
|---|---|
| `make layout` | the core's GDS in build/layout and its LVS netlist |
| `make picture` | doc/cdc_core_layout.png from that GDS |
| `make logic` | the controller's Verilator bench and Icarus reset test alone |
| `make flow` | cdc_ctrl through the kit's OpenROAD flow |
| `make trim-sweep` | every trim code over 30 mismatch seeds at ss_cold, recorded in doc/results/trim_sweep.csv |
| `make model-records` | the model's longer records (linearity, spectrum, temperature and supply grid, supply ramp), recorded in doc/results/model_*.csv |
| `make plots` | the datasheet's plots from doc/results and the sign-off values of signoff/alswap.toml, by doc/plots.py |
| `make schematic-picture` | doc/cdc_osc.png from the oscillator's schematic, through xschem's SVG export and rsvg-convert |
| `make -f tb/calibrate.mk calibrate-tt` | one power-up calibration on transistors at tt with the controller in co-simulation (86 minutes on one core), recorded in doc/results/calibration_tt.txt |
| `make -f tb/extracted.mk ratios` | the 5 pF and 30 pF ratio decks at every corner on the drawn core extracted with capacitance only, with the extracted device and capacitor counts, recorded in doc/results/extracted_ratios.txt |
| `make -f tb/extracted.mk extracted` | the ratio, convert and startup decks at every corner, power and supply at tt and the 30-seed trim bench at ss_cold on the drawn core extracted with capacitance only (benches/extracted.toml), recorded in doc/results/extracted.txt |

`.ci/run` installs matplotlib with pip for the plots and their tests. The project needs these tools, which it does not install: `signoff`, ngspice 45 with its XSPICE code models and the Icarus co-simulation library, xschem, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, the SKY130 kit in `$PDK_ROOT`, and rsvg-convert for `make schematic-picture`.

Planted faults, each a patch that the sign-off applies to a copy of the project: tests/faults/dead_bias.patch (the bias's start-up pull-down taken out, row bias_startup), tests/faults/tie_to_higher_code.patch (the search's final compare keeps the higher code on a tie, row logic_bench), tests/faults/dummy_column.patch (signoff/cdc_core.toml, LVS) and tests/faults/pinned_trim_on_b.patch (A's pinned trim units on B's summing node, row read_5p). The last is planted only by `signoff run --release`, because it reruns read_5p over its 30 model runs; CI's `signoff run` notes it as planted only at a release. doc/design_review.rst (Rows against the case they guard) lists the one-off runs of each model row against its case.

`signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in `signoff/pending`.

## Documents

- doc/datasheet.rst: pins, operating conditions, electrical characteristics with their sources, timing, power and area
- doc/controller.rst: the controller's ports, sequence and the parts not built yet
- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met, with cause and fix
