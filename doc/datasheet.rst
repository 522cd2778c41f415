alswap-cdc datasheet
====================

alswap-cdc is a capacitance-to-digital converter hard macro on SKY130. It reads an off-chip sensor of 2 to 30 pF, pad included, against an on-chip 2 pF MIM reference (Cref), and runs from an unregulated 0.9 to 1.8 V supply with no bandgap or regulator. The result is a count n of reference periods inside a window of M sensor periods, so that n = M·Cx/Cref. Because both oscillators share the bias current, the threshold and the supply, the count does not depend on VDD, temperature or the absolute current.

Every figure is marked with its source, which is the model (the Python error model), the schematic (the leaf schematics in ngspice) or the extracted layout (the drawn core, extracted with capacitance only), and names the run that made it (Runs).

Function
--------

Two matched ramp-and-reset oscillators, A and B, charge their capacitors with mirrored 20 nA currents to a threshold of VDD/3. A swap matrix lets either oscillator charge and sense either capacitor. For a conversion, A runs on Cref and B on Cx, and the controller counts A's periods while B completes M periods. At start-up each oscillator in turn is timed on Cref against the 1 MHz clock, and a 5-bit current trim on B is searched until the two periods agree.

::

     vdd ──┬──────────────┬──────────────────────────────┐
           │              │                              │
       cdc_bias ──vpb,vpt──► cdc_osc A ◄── cdc_trim_pinned (code 16)
        start-up          │                              │
           │   cdc_vth ──vth, vcas──► both oscillators    │
           │              │                              │
           │          cdc_osc B ◄── cdc_trim ◄── t0 to t4
           │              ║ ║  charge and sense lines    │
           │          cdc_swap ── cref (cap_mim_m3_1, 2 pF)
           │              ║  └─ cx pad (2 to 30 pF off chip)
           │        out_a, out_b (vdd domain)            │
           └──vnb──► cdc_ls ×2 ──► osc_a, osc_b (vaon domain)
                                   │
                 cdc_ctrl (vaon, clk 1 MHz): counters,
                 calibration search, enables, selects, trim

Each oscillator (doc/cdc_osc.png, drawn from xschem/cdc_osc.sch) mirrors the bias line vpb through 144 units of W 0.56 µm, L 10 µm into one cascode and onto the ramp node. A PMOS-input comparator near 1.2 µA compares the sense line with vth and fires a reset pulse of about 70 to 110 ns, which the swap matrix steers to the reset switches of the capacitor in use. Each reset also starts an output pulse of about 5 µs, which the level shifter carries into the always-on domain. While an oscillator is disabled its mirror current flows to ground through a park path, so an enable does not disturb vpb.

.. image:: cdc_osc.png
   :width: 100%
   :alt: schematic of cdc_osc

Pins
----

The pins below are those of the macro together with its controller. Supplies and the sensor pad belong to the analog macro (spice/alswap_cdc.spice), and the digital pins to cdc_ctrl (doc/controller.rst).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - vdd
     - Unregulated oscillator supply, 0.9 to 1.8 V
   * - vaon
     - supply
     - vaon
     - Always-on logic supply, 1.8 V
   * - vss
     - ground
     -
     - Common ground
   * - cx
     - analog
     - vdd
     - Sensor pad, 2 to 30 pF including the pad
   * - clk
     - input
     - vaon
     - 1 MHz clock
   * - rst_n
     - input
     - vaon
     - Asynchronous reset, low active. Calibration starts 1024 clocks after it is released.
   * - start
     - input
     - vaon
     - A rising edge starts one conversion. It is ignored while busy is high.
   * - preset[11:0]
     - input
     - vaon
     - M, the window in sensor periods. A preset of 0 is refused with err.
   * - trim_load, trim_in[4:0]
     - input
     - vaon
     - Takes trim_in as the code in use and ends or skips the search. It is ignored while a conversion runs.
   * - recal
     - input
     - vaon
     - Runs the calibration again, after a conversion in progress.
   * - chop
     - input
     - vaon
     - Chopped read. A runs on Cref and B on Cx for the first half of the window, the oscillators are then swapped, and the counts of both halves are added.
   * - cal_each
     - input
     - vaon
     - Calibrates before every conversion, so the code holds at the supply and temperature of the read.
   * - count[11:0]
     - output
     - vaon
     - n, valid while done is high
   * - trim[4:0]
     - output
     - vaon
     - Trim code in use
   * - busy, done, err
     - output
     - vaon
     - Sequencer state. err marks a zero preset, a count overflow or an oscillator edge that did not come within 4095 clocks.

The controller drives the macro through internal nets that are not pins of the combined block: the enables en_a and en_b, the swap selects s_acref, s_acx, s_bcref and s_bcx, and the trim bits t0 to t4. Each of these passes an inverter pair supplied from vdd inside the block it enters, because vaon can sit below vdd. The oscillator outputs return as osc_a and osc_b through the level shifters.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - vdd
     - 0.9
     - 1.2
     - 1.8
     - V
   * - vaon
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - 0
     -
     - 70
     - °C
   * - Cx, pad included
     - 2
     -
     - 30
     - pF
   * - clk frequency
     -
     - 1
     -
     - MHz

The sign-off corners combine these conditions as follows. Every figure of the electrical characteristics is taken at these three corners unless its condition names one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vaon
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2 V
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 0.9 V
     - 1.6 V
     - 0 °C
     - high
   * - ff_hot
     - ff
     - 1.8 V
     - 1.95 V
     - 70 °C
     - low

Electrical characteristics
--------------------------

Min and max are the lowest and highest figures over the three corners, and typical is the figure at tt. A row taken at one corner gives its figure under typical, except a worst case, whose figure stands under the bound it is held to. The limit of each row is the specification's, or the project's own where marked. Every ratio is taken against Cx/Cref, with each capacitance including the devices and wiring of its own net. Sources refer to the runs listed at the end.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 7 13

   * - Parameter (limit)
     - Condition
     - Min
     - Typical
     - Max
     - Unit
     - Source
   * - Conversion error, code minus 16·Cx/Cref (±1.5 at tt, ±2 at every corner)
     - 5 pF, M = 16, code 16, controller in co-simulation
     - -0.88
     - +0.28
     - +0.28
     - counts
     - schematic, run 1
   * - The same
     - 5 pF, M = 16, code 16, controller in co-simulation
     - -1.96
     - -0.46
     - -0.46
     - counts
     - extracted, run 8
   * - Ratio error Tx/Tref (±1.5)
     - 5 pF, code 16
     - -1.16
     - -0.95
     - -0.86
     - %
     - schematic, run 1
   * - Ratio error Tx/Tref (±2.0, project)
     - 2 pF, code 16
     - -0.21
     - -0.01
     - +0.22
     - %
     - schematic, run 1
   * - Ratio error Tx/Tref (±2.0, project)
     - 30 pF, code 16
     - -1.72
     - -1.46
     - -1.46
     - %
     - schematic, run 1
   * - Ratio error Tx/Tref (±1.5, not met)
     - 5 pF, code 16
     - -2.57
     - -2.15
     - -2.15
     - %
     - extracted, run 8
   * - Ratio error Tx/Tref (±2.0, project, not met)
     - 2 pF, code 16
     - -0.28
     - +0.37
     - +0.79
     - %
     - extracted, run 8
   * - Ratio error Tx/Tref (±2.0, project, not met)
     - 30 pF, code 16
     - -4.26
     - -3.75
     - -3.75
     - %
     - extracted, run 8
   * - Change of Tx/Tref with supply (±0.5)
     - 0.9 V to 1.8 V, tt, fixed code
     -
     - +0.21
     -
     - %
     - schematic, run 1
   * - Comparator delay over Tref (0.8 max)
     - ss_cold
     -
     -
     - 0.59
     - %
     - schematic, run 1
   * - Ramp-node capacitance (12 max, project, not met)
     - oscillator B, 30 pF and Cref
     - 11.93
     - 11.93
     - 14.79
     - fF
     - schematic, run 1
   * - Ramp-node capacitance (12 max, project, not met)
     - oscillator B, 30 pF and Cref
     - 56.2
     - 56.2
     - 59.3
     - fF
     - extracted, run 8
   * - Ramp start after reset, over vth (±0.01, project, not met)
     - 30 pF, within 1 µs of the end of reset
     - -0.196
     - -0.172
     - -0.127
     - %
     - schematic, run 1
   * - Step of vth at a reset of A (0.2 max)
     - Cx at 15.03·Cref
     - 0.061
     - 0.087
     - 0.126
     - mV
     - schematic, run 1
   * - Untrimmed spread of the pair's period ratio, sigma (reported)
     - ss_cold, 30 seeds
     -
     - 1.95
     -
     - %
     - schematic, run 1
   * - Residual at the best trim code (±0.5)
     - ss_cold, 30 seeds, from periods at the end and centre codes, 30 of 30 in range
     - -0.309
     -
     - +0.317
     - %
     - schematic, run 1
   * - The same
     - ss_cold, 30 seeds, from periods at the end and centre codes, 30 of 30 in range
     - -0.288
     -
     - +0.295
     - %
     - extracted, run 8
   * - Trim step
     - nominal, one mirror unit of 160
     -
     - 0.625
     -
     - %
     - design
   * - Trim step spread from code 15 to 16, sigma
     - ss_cold, 30 seeds
     -
     - 0.076
     -
     - LSB
     - schematic, run 5
   * - Residual at the best trim code from charge currents (±0.5)
     - ss_cold, 30 seeds, 30 of 30 in range
     - -0.310
     -
     - +0.276
     - %
     - schematic, run 5
   * - Trim current at code 0 (12.5 max)
     - ff_hot, bits driven from 1.6 V
     -
     -
     - 2.58
     - pA
     - schematic, run 1
   * - Step of trim bit 0 (0.9 to 1.1)
     - ff_hot, bits driven from 1.6 V
     -
     - 0.999
     -
     - units
     - schematic, run 1
   * - Bias settling after a supply ramp (200 max)
     - worse of a fast and a slow ramp
     - 67.4
     - 90.5
     - 102.4
     - µs
     - schematic, run 1
   * - The same
     - worse of a fast and a slow ramp
     - 78.5
     - 105.4
     - 119.3
     - µs
     - extracted, run 8
   * - Period of B over A, minus one (±0.31, project)
     - each on Cref at code 16
     - +0.035
     - +0.102
     - +0.276
     - %
     - extracted, run 1
   * - Period of A on Cref
     - code 16
     - 45.1
     - 50.2
     - 52.0
     - µs
     - extracted, run 1
   * - Oscillator-domain power, logic excluded (12 max)
     - 1.8 V, tt, Cx = 10 pF
     -
     - 5.81
     -
     - µW
     - schematic, run 1
   * - The same
     - 1.8 V, tt, Cx = 10 pF
     -
     - 6.12
     -
     - µW
     - extracted, run 8
   * - Read of 5 pF after calibration (320 ± 8)
     - M = 128, every corner, with mismatch
     - 316
     - 317.5
     - 318
     - counts
     - model, run 1
   * - Code SNDR (50 min, stretch 58)
     - slow sine of Cx from 2 to 30 pF, M = 128
     - 61.9
     - 63.4
     - 65.4
     - dB
     - model, run 1
   * - Model minus transistors on Tx/Tref (±0.3)
     - 5 pF, tt
     -
     - +0.046
     -
     - %
     - model and schematic, run 1
   * - Calibrated read of 2, 5 and 30 pF against Cx/Cref (±2.5, project)
     - M = 128, every corner, with mismatch
     - -2.18
     -
     - +0.87
     - %
     - model, run 1
   * - Chopped read of 30 pF, calibrated at one supply limit and read at the other (±2.5)
     - ss, 0 C, with mismatch
     - -1.92
     -
     - -1.56
     - %
     - model, run 1
   * - The same
     - ff, 70 C, with mismatch
     - -2.56
     -
     - -2.10
     - %
     - model, run 1; 2 of 10 samples miss, see signoff/pending

The specification holds the 5 pF ratio on the extracted core, where it is missed (extracted, run 8). The wiring of the drawn core adds about 45 fF to each oscillator's ramp node, so the extracted core reads (Cx + Cd)/(Cref + Cd) with Cd near 56 fF (doc/design_notes.rst, Charge and sense lines add to the ramp node on the drawn core, and extracted_core in signoff/pending). On the extracted core the conversion, the trim bench, the start-up, the power and the supply figure meet their rows (run 8, README, Runs on the extracted core). The sign-off's converter figures come from the schematic core, because a convert deck on the extracted core takes 54 minutes or more on one core. The ramp-node capacitance at ss_cold and the ramp start after reset miss their project rows and stand in signoff/pending with their causes. The model's typical figures are the median of its 10 samples at tt, its minimum and maximum over tt, ss_cold and ff_hot and 10 samples each. The model's reads include the pulling of one oscillator by the other through vth, with the step of vth measured at each corner (0.088 mV at tt). The model misses the specification's 2.5% at ff, 70 C when it calibrates at one supply limit and reads 30 pF at the other, because the error that both oscillators share at 0.9 V, which the chopped read does not cancel, reaches -2.57% at 30 pF on the transistors there.

.. image:: trim_transfer.png
   :alt: trim transfer with the best code and residual of each seed

The trim plot (doc/trim_transfer.png) shows the nominal transfer of a matched pair, one step a mirror unit, and the best code and its residual for each of the 30 seeds of run 5.

.. image:: ratio_error.png
   :alt: read and ratio error against Cx at three corners

The error against Cx/Cref (doc/ratio_error.png): the model's calibrated read at M = 128 from 2 to 30 pF, sample 1 at each corner (run 6, doc/results/model_linearity.csv), and the transistors' Tx/Tref at code 16 at 2, 5 and 30 pF (run 1). The model's steps come from the count's quantisation at M = 128.

.. image:: code_spectrum.png
   :alt: code spectrum of the SNDR record

The code spectrum of the SNDR record (doc/code_spectrum.png): 256 conversions at M = 128 of a sine of Cx from 2 to 30 pF, tt, sample 1, 63.6 dB (model, run 6, doc/results/model_spectrum.csv). Both plots are drawn by ``make plots`` from the sign-off values and the model's tables.

Conversion timing
-----------------

A rising edge of start with a nonzero preset and a valid trim code sets the conversion route (A on Cref, B on Cx). Eight clocks flush the synchronisers, the first B edge is discarded and the next opens the window. The window closes on the M-th B edge after that, when count takes the number of A periods and done rises. The conversion time is therefore about

    Tconv = 8 µs + 2·Tx + M·Tx, with Tx ≈ Tref·Cx/Cref.

Tref is A's period on Cref, 45.8 µs at tt on the schematic (run 4). Computed from it, a 5 pF read at M = 128 takes about 15 ms and a 30 pF read about 89 ms. An up counter that would pass 4095 ends the conversion with err, so M·Cx/Cref must stay below 4096.

With chop high, the window is split into two halves. A runs on Cref and B on Cx for the first M - floor(M/2) B periods. The oscillators then swap, eight clocks of guard pass, the first A edge is discarded, and B edges are counted over floor(M/2) A periods. count is the sum of both halves. The mismatch of the pair then cancels to first order at any supply, at the cost of one more discarded period and guard. The controller's chopped read is checked by the logic bench, and its effect by the model (cross_supply rows).

Calibration timing
------------------

Calibration runs 1024 clocks after rst_n is released, on recal, on a start while the code is invalid, and before every conversion while cal_each is high. It is a binary search on B's code from the top bit, with each timing of B on Cref (DB) bracketed between two timings of A on Cref (DA). Each measurement waits 1024 clocks after its route is set and counts clocks over 32 periods, 64 for B at the last two bits. A trial whose two DA differ by more than 2 clocks is repeated, up to three times. The search ends by timing the codes c - 1 to c + 2 around its result c over 64 periods and keeping the closest. Without repeats a calibration makes 19 measurements of about 800 periods in all, so it takes about

    Tcal = 19·1025 µs + 810·Tref,

which is about 57 ms with Tref = 45.8 µs (doc/controller.rst). One power-up calibration on transistors at tt, the schematic core with the controller's RTL in co-simulation and 5 pF on Cx, found code 16 with busy low 57.98 ms after the release of rst_n (schematic, run 7). Every wait for an oscillator edge is bounded by 4095 clocks, after which err rises, busy falls and the code is marked invalid.

Power and area
--------------

The oscillator domain draws 5.81 µW at 1.8 V, tt, with Cx = 10 pF, level shifters included and logic excluded (schematic, run 1). A disabled oscillator still carries its 20 nA mirror current through the park path to ground.

The drawn core (layout/cdc_core.tcl) holds both oscillators, both trim arrays with B's decoder, the swap matrix, both reset paths and Cref. Its bounding box is 422.0 µm by 189.0 µm, 79,771 µm², read from build/layout/cdc_core.gds with KLayout and reported as cdc_core.area_um2 by the LVS run of signoff/cdc_core.toml. The bias, the threshold divider, the level shifters and the controller are not drawn yet, so the macro's full area is not known.

.. image:: cdc_core_layout.png
   :width: 100%
   :alt: drawn core

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Description
   * - 1
     - Sign-off run of ``bash .ci/run`` with an empty HOME on the present tree: the converter benches, the 30-seed trim bench, the model bench at three corners with 10 mismatch samples each, and the agree bench, all on the schematic core, and signoff/cdc_core.toml on the drawn core extracted with capacitance only (README, Results).
   * - 4
     - ``signoff sim signoff/cdc_core.toml core --corner tt --schematic`` on the present schematics: Tref 45.80 µs, B's period 45.79 µs, core_period_match -0.025%.
   * - 5
     - ``make trim-sweep``: every trim code over 30 seeds at ss_cold on the schematic, charge currents with the ramp held at vdd/6 (doc/results/trim_sweep.csv).
   * - 6
     - ``make model-records`` on the present model and schematics: the model bench at the three corners and at 0, 27 and 70 C with 2 samples each, and at ss_cold with 30 samples (doc/results/model_*.csv).
   * - 7
     - ``make -f tb/calibrate.mk calibrate-tt``: the power-up calibration at tt, the schematic core with the controller's RTL in co-simulation and a digital clock (doc/results/calibration_tt.txt).
   * - 8
     - ``make -f tb/extracted.mk extracted``: the ratio, convert and startup decks at every corner, power and supply at tt and the 30-seed trim bench at ss_cold on the drawn core extracted with capacitance only, with bias, threshold and level shifters from their schematics (doc/results/extracted.txt).

Runs 4 to 8 were made on the present schematics and layout.
