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

Figures of the schematic core in ngspice, with the controller in co-simulation where named, from the sign-off run of `bash .ci/run` on a clean clone with an empty HOME, after the mirror units were written as separate devices (32.6 minutes on 8 cores). The 30-seed trim figures marked (previous) come from the sign-off run before that change, because one seed of the present run gave no figure (signoff/pending). No figure in this table comes from an extracted layout: the alswap benches on the extracted core are pending (extracted_core), and the drawn core's own figures are under Layout of the core.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| convert_tt, convert_corners: code minus 16 Cx/Cref (code) | ±1.5 counts (tt), ±2 | +0.28 (40) | -0.43 (35) | -0.88 | convert |
| ratio_5p: Tx/Tref at 5 pF | ±1.5% | -0.95% | -0.86% | -1.16% | ratio |
| ratio_2p (project row) | ±2.0% | -0.01% | +0.22% | -0.21% | ratio_2p |
| ratio_30p (project row) | ±2.0% | -1.46% | -1.62% | -1.72% | ratio_30p |
| node_capacitance (project row, pending) | 12 fF | 11.93 fF | 14.79 fF | 11.97 fF | ratio_30p |
| comparator_delay (row at ss_cold) | 0.8% of Tref | | 0.59% | | comparator |
| reset_residual at 30 pF (project row, pending) | ±0.01% of vth | -0.172% | -0.127% | -0.196% | comparator |
| vth_kick (ratio 15.03) | 0.2 mV | 0.087 mV | 0.061 mV | 0.126 mV | pair |
| trim_in_range, trim_residual (pending), trim_spread | 1, ±0.5%, reported | | seed 8 of 30 gave no figure; 30 seeds (previous): 30 in range, -0.237% to +0.266%, sigma 2.22% | | trim |
| bias_startup | 200 µs | 90.5 µs | 102.4 µs | 67.4 µs | startup |
| crossing_leak, crossing_lsb | 12.5 pA, 0.9 to 1.1 units | | | 2.58 pA, 0.999 | crossing |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | | | logic |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | 894.93 ns, 0.160 ns, 0 | | | flow |
| supply_ratio: Tx/Tref from 0.9 V to 1.8 V | ±0.5% | +0.21% | | | supply |
| power at 1.8 V, 10 pF | 12 µW | 5.81 µW | | | power |

The model rows (read_5p, sndr, sndr_stretch, model_agreement) have no bench yet and stand in `signoff/pending`.

Rows in `signoff/pending` are not met or not built yet, each with its reason; `make check` prints that list before it runs the sign-off.

## Blocks

| Block | Source | Function |
|---|---|---|
| cdc_bias | xschem/cdc_bias.sch | subthreshold beta multiplier in res_xhigh_po with a start-up leg; gate lines vpb (20 nA mirrors), vpt (comparator tails) and vnb (level shifters) |
| cdc_vth | xschem/cdc_vth.sch | res_xhigh_po divider with taps at VDD/3 (vth) and VDD/4 (vcas), about 160 pF of accumulation-mode decoupling on vth |
| cdc_osc | xschem/cdc_osc.sch | pfet_01v8_lvt mirror of 144 fingers (W 0.56 µm, L 10 µm a finger) behind one cascode, PMOS-input five-transistor comparator near 1.2 µA, reset pulse timer, an output pulse of about 5 µs a period, and a park path that carries the mirror current to ground while the oscillator is off, so that an enable does not kick vpb |
| cdc_trim | xschem/cdc_trim.sch | 31 mirror units, thermometer-coded from the five bits by a row and column decoder supplied from vdd, one unit and one standard-threshold switch a step, 0.625% a step |
| cdc_trim_pinned | xschem/cdc_trim_pinned.sch | A's 31 trim units and switches, the same structure as cdc_trim with the switches tied at code 16 and no decoder |
| cdc_swap | xschem/cdc_swap.sch | transmission-gate crossbar for the charge and sense lines, and the same reset path on each capacitor: a wide switch that opens first and a small hold switch released 50 to 80 ns later by two vpt units |
| cdc_ls | xschem/cdc_ls.sch | current-mode up-shifter into the always-on domain |
| cdc_core | layout/cdc_core.tcl, spice/cdc_core.spice | both oscillators, both trim arrays with B's decoder, the swap matrix, both reset paths and Cref, drawn in Magic about one axis with B's half the mirror image of A's; the SPICE file is the schematic that LVS holds the drawing to |
| alswap_cdc | spice/alswap_cdc.spice | core, bias, threshold and level shifters |
| cdc_ctrl | rtl/cdc_ctrl.sv | counters, conversion sequence, calibration search, time-outs (doc/controller.rst) |

Every device in the oscillator domain has L of 0.35 µm or more, and no own subcircuit carries m=. Controls from the always-on domain pass an inverter pair supplied from vdd inside the block they enter.

## Layout of the core

The core is drawn by one Magic script, layout/cdc_core.tcl, from the kit's device generators, and written to build/layout/cdc_core.gds by `make layout` (6 s). It is drawn about a vertical axis: every item of A is placed left of it and B's twin is drawn as its mirror image, so that the lines of A and B have the same lengths and neighbours. Its rows are, from the top:

- B's trim decoder, in rows of minimum logic on B's side, each gate's pull-up beside its pull-down; A's trim switches are tied to the rails at code 16 and need no decoder;
- one array of 10 rows and 36 columns, with a dummy column at each end and an n-tap ring, holding the 288 mirror units and the 62 trim units. Every net takes places in pairs turned through 180 degrees about the centre, B's places mirror A's, and trim pair j holds units 2j and 2j+1 in its own column, so each set of units has its centroid at the centre and code 16 turns on eight whole pairs. The trim switches, each in its own well on its unit's node, stand below their columns, and vpb leaves over the top of the array;
- both oscillators, with their park paths beside the charge paths, and the two comparators, each input pair interdigitated ABBA, side by side at the axis;
- the swap matrix of both sides around Cref, which sits on the axis;
- the reset paths of Cref and Cx, drawn by one procedure and mirrored about the axis.

Each row has a channel of third-metal tracks below it, in which a net of A and its twin of B share a track. The bias lines vpt, vth and vcas run farthest from the row between vdd and vss, so that no switching line runs beside them. Nets that reach several rows or a port climb fourth-metal trunks, placed as mirrored pairs for A and B and for the supplies and bias lines, and the ports are labelled on them (vpb on its strap). doc/cdc_core_layout.png is drawn from the GDS by `make picture`.

signoff/cdc_core.toml holds the drawing checks and one row on the core alone (benches/core.sp: B's period over A's, each in turn on Cref at code 16, with bias and threshold from their schematics). Figures from its sign-off run on the present drawing (the three corners of the core bench took 310 s, beside other simulations), extracted with capacitance only, with the wiring summed by layout/wiring.py over the extracted cdc_core of that run:

| Item | Figure |
|---|---|
| area (bounding box) | 79,771 µm² |
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS against build/netlist/cdc_core.spice | match; 144 units on isum_a and on isum_b, 62 trim units each on its own node, 30 dummies, A's trim switches on the rails |
| wiring on cref | 140.3 fF, of which 86.9 fF is Magic's overlap inside the kit's MIM |
| wiring on cx | 59.3 fF |
| wiring on chg_a, sns_a, chg_b, sns_b | 24.6, 38.0, 24.8, 38.1 fF |
| wiring on isum_a, isum_b | 269.6, 297.1 fF, of which 58.6 and 57.5 fF to vpb |
| core_period_match (limit ±0.31%, half a trim step) | +0.047% tt, +0.033% ss_cold, +0.049% ff_hot; schematic -0.025% tt, -0.068% ss_cold (signoff sim) |
| A's period on Cref at code 16 | 50.6 µs tt, 52.4 µs ss_cold, 45.4 µs ff_hot; schematic 45.8 µs tt, 47.6 µs ss_cold |

`python3 layout/wiring.py NETLIST NET...` sums the capacitance of nets in an extracted netlist, such as build/signoff/cdc_core/netlists/cdc_core.spice after a sign-off run. The planted fault tests/faults/dummy_column.patch turns the last active column of the array into dummies and is caught by LVS.

## Building and testing

The test command is

    make check

It netlists the schematics with xschem, draws the core in Magic, compiles the controller for co-simulation, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs the distribution packages it needs and calls it. Other targets: `make layout` (the core's GDS in build/layout and its LVS netlist), `make picture` (doc/cdc_core_layout.png from that GDS), `make logic` (the controller's Verilator bench and Icarus reset test alone), `make flow` (cdc_ctrl through the kit's OpenROAD flow), `make trim-sweep` (every trim code over 30 mismatch seeds at ss_cold, recorded in doc/results/trim_sweep.csv; not part of `make check`).

The project needs these tools, which it does not install: `signoff`, ngspice 45 with its XSPICE code models and the Icarus co-simulation library, xschem, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, and the SKY130 kit in `$PDK_ROOT`.

`signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in `signoff/pending`.

## Documents

- doc/controller.rst: the controller's ports, sequence and the parts not built yet
- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met, with cause and fix
