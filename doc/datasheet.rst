alswap-cdc datasheet
====================

alswap-cdc is a capacitance-to-digital converter hard macro on SKY130. It reads an off-chip sensor of 2 to 30 pF, pad included, against an on-chip 2 pF MIM reference (Cref), and runs from an unregulated 0.9 to 1.8 V supply with no bandgap or regulator. The result is a count n of reference periods inside a window of M sensor periods, so that n = M·Cx/Cref. Because both oscillators share the bias current, the threshold and the supply, the count does not depend on VDD, temperature or the absolute current.

Every figure is marked with its source, which is the model (the Python error model), the schematic (the leaf schematics in ngspice) or the extracted layout (the drawn core, extracted with capacitance only), and names the run that made it (Runs). A figure marked former design was taken before the present mirror, trim, cascode and comparator, and has not been rerun on them.

Function
--------

Two matched ramp-and-reset oscillators, A and B, charge their capacitors with mirrored currents to a threshold of VDD/3. A swap matrix lets either oscillator charge and sense either capacitor. For a conversion, A runs on Cref and B on Cx, and the controller counts A's periods while B completes M periods. At start-up each oscillator in turn is timed on Cref against the 1 MHz clock, and a 5-bit current trim on B is searched until the two periods agree.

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

Each oscillator (xschem/cdc_osc.sch) mirrors the bias line vpb through four pfet_01v8_lvt devices of W 32.4 µm, L 6 µm (36 units each) onto its summing node isum, which also takes its trim array's current. A cascode of W 2 µm, L 3 µm in two fingers carries that current onto the ramp node. Its gain is about 134 at tt, which keeps the capacitance of isum off the ramp (DC sweep of the schematic, Design notes, Cascode gain against the summing node). The bias's diode has the mirror's geometry, four devices of W 36 µm, L 6 µm, so the mirror ratio does not move with the corner. A's charge current at code 16 is 18.3 nA at tt, 14.1 nA at ss_cold and 28.3 nA at ff_hot (schematic, run 2).

A PMOS-input comparator compares the sense line with vth. Its input pair is W 28 µm, L 0.7 µm in four fingers (W/L 40), and each input device's n-well is driven by a pfet_01v8_lvt source follower of its own gate (W 6.2 µm, L 3.1 µm, on a tail of four fingers carrying 100 nA). The well then follows the gate, and the sense device's gate charge does not load the ramp. The tail is 48 fingers of W 2 µm, L 2 µm on vpt and carries near 1.2 µA. The comparator fires a reset pulse, which the swap matrix steers to the reset switches of the capacitor in use. Each reset also starts an output pulse of about 5 µs, which the level shifter carries into the always-on domain. While an oscillator is disabled its mirror current flows to ground through a park path (a switch and a copy of the cascode), so an enable does not disturb vpb.

B's trim (cdc_trim) adds five binary-weighted pfet_01v8_lvt devices on vpb to isum. Each sits behind its own pfet_01v8 switch of L 0.5 µm, whose width doubles with the bit and whose well is tied to its own source. Each bit from the controller passes three inverters supplied from vdd, and no decoder is used. A's array (cdc_trim_pinned) holds the same devices with the switches tied at code 16, so both summing nodes carry the same structure. The LSB is 0.616% of A's current at tt, so that B's current spans -9.9% to +9.2% of A's from code 0 to code 31 (schematic, run 2).

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 12 12

   * - Devices of one oscillator and its trim
     - Type
     - W (µm)
     - L (µm)
     - Number
   * - Mirror (MM1 to MM4)
     - pfet_01v8_lvt
     - 32.4
     - 6
     - 4
   * - Bias diode and its copy (MP1, MP2 in cdc_bias)
     - pfet_01v8_lvt
     - 36
     - 6
     - 4 each
   * - Cascode and its park copy (MC, MDUMP)
     - pfet_01v8_lvt
     - 2, 2 fingers
     - 3
     - 1 each
   * - Comparator input pair (MI1, MI2)
     - pfet_01v8_lvt
     - 28, 4 fingers
     - 0.7
     - 1 each
   * - Well followers (MF1, MF2)
     - pfet_01v8_lvt
     - 6.2
     - 3.1
     - 1 each
   * - Follower tails (MFT1, MFT2)
     - pfet_01v8_lvt
     - 8, 4 fingers
     - 2
     - 1 each
   * - Comparator tail (MT)
     - pfet_01v8_lvt
     - 96, 48 fingers
     - 2
     - 1
   * - Trim bits 0 to 4 (MU0 to MU4)
     - pfet_01v8_lvt
     - 2.21, 6.48, 13.32, 26.2, 47.29
     - 20, and 18.2 for bit 4
     - 1 each
   * - Trim switches of bits 0 to 4 (MS0 to MS4)
     - pfet_01v8
     - 0.5, 1, 2, 4, 8
     - 0.5
     - 1 each

.. image:: cdc_osc.png
   :width: 100%
   :alt: schematic of cdc_osc

The picture of the oscillator's schematic (doc/cdc_osc.png) was exported while the mirror was still 144 units of W 0.56 µm, L 10 µm and the cascode L 0.5 µm, and has not been exported again since.

Pins
----

The pins below are those of the macro together with its controller. Supplies and the sensor pad belong to the analog macro (spice/alswap_cdc.spice), and the digital pins to cdc_ctrl (Controller).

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

The controller drives the macro through internal nets that are not pins of the combined block: the enables en_a and en_b, the swap selects s_acref, s_acx, s_bcref and s_bcx, and the trim bits t0 to t4. Each of these passes an inverter pair supplied from vdd inside the block it enters, because vaon can sit below vdd, and each trim bit passes a third inverter that drives its switch. The oscillator outputs return as osc_a and osc_b through the level shifters.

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
   * - Resistance in series with Cx (bond wire, pad, ESD and any filter resistor)
     -
     -
     - 330
     - Ω
   * - clk frequency
     -
     - 1
     -
     - MHz

The series resistance must let 30 pF settle within the reset pulse, which is shortest at ff_hot. With 330 Ω between the pad and a 30 pF sensor, the 30 pF ratio at ff_hot and code 16 reads -2.91% against -2.87% without it, and the pad's lowest level after a reset reads -3.9 mV against -1.4 mV (extracted, run 9 against run 4). No larger resistance has been run.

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
     - -0.95
     - +0.50
     - +0.50
     - counts
     - schematic, run 1
   * - The same
     - 5 pF, M = 16, code 16, controller in co-simulation, tt
     -
     - -0.52
     -
     - counts
     - extracted, run 8
   * - Ratio error Tx/Tref (±1.5)
     - 5 pF, code 16
     - -1.04
     - -0.79
     - -0.63
     - %
     - schematic, run 1
   * - Ratio error Tx/Tref (±1.5, not met)
     - 5 pF, code 16
     - -1.77
     - -1.54
     - -1.54
     - %
     - extracted, run 4
   * - Ratio error Tx/Tref (±2.0, project)
     - 2 pF, code 16
     - -0.18
     - +0.00
     - +0.14
     - %
     - schematic, run 1
   * - The same
     - 2 pF, code 16
     - -0.01
     - +0.17
     - +0.44
     - %
     - extracted, run 8
   * - Ratio error Tx/Tref (±2.0, project)
     - 30 pF, code 16
     - -1.49
     - -1.24
     - -1.24
     - %
     - schematic, run 1
   * - Ratio error Tx/Tref (±2.0, project, not met)
     - 30 pF, code 16
     - -2.87
     - -2.59
     - -2.59
     - %
     - extracted, run 4
   * - Change of Tx/Tref with supply (±0.5)
     - 5 pF, 0.9 V to 1.8 V, tt, code 16
     -
     - +0.17
     -
     - %
     - schematic, run 1
   * - The same on the drawn core (±0.5, not met)
     - 5 pF, 0.9 V to 1.8 V, tt, code 16
     -
     - fails
     -
     - %
     - extracted
   * - Comparator delay over Tref (0.8 max)
     - ss_cold
     -
     -
     - 0.094
     - %
     - schematic, run 1
   * - Ramp-node capacitance (12 max, project)
     - oscillator B, 30 pF and Cref
     - 7.54
     - 7.54
     - 9.18
     - fF
     - schematic, run 1
   * - The same on the drawn core, uncertain by several fF
     - oscillator B, 30 pF and Cref
     - 29.2
     - 29.2
     - 30.5
     - fF
     - extracted, run 4
   * - Ramp start after reset, over vth (±0.01, project, not met)
     - 30 pF, within 1 µs of the end of reset
     - -0.202
     - -0.173
     - -0.131
     - %
     - schematic, run 1
   * - Step of vth at a reset of A (0.2 max)
     - Cx at 15.03·Cref
     - 0.029
     - 0.032
     - 0.037
     - mV
     - schematic, run 1
   * - Untrimmed spread of the pair's period ratio, sigma (reported)
     - ss_cold, 30 seeds
     -
     - 1.74
     -
     - %
     - schematic, run 1
   * - Residual at the best trim code (±0.5)
     - ss_cold, 30 seeds, from periods at the end and centre codes, 30 of 30 in range
     - -0.280
     -
     - +0.303
     - %
     - schematic, run 1
   * - Trim LSB
     - tt, no mismatch, over codes 0 to 31
     -
     - 0.616
     -
     - % of A's current
     - schematic, run 2
   * - Trim step from code 15 to 16
     - no mismatch
     - 0.764
     - 0.885
     - 1.022
     - LSB
     - schematic, run 2
   * - Trim step spread from code 15 to 16, sigma
     - ss_cold, 30 seeds
     -
     - 0.203
     -
     - LSB
     - schematic, run 2
   * - Worst trim step, farthest from one LSB
     - ss_cold, 30 seeds, every seed monotonic
     -
     -
     - 1.502
     - LSB
     - schematic, run 2
   * - Residual at the best trim code from charge currents (±0.5)
     - ss_cold, 30 seeds, 30 of 30 in range
     - -0.256
     -
     - +0.298
     - %
     - schematic, run 2
   * - Charge current of A (reported)
     - code 16, no mismatch, ramp held at vdd/6
     - 14.1
     - 18.3
     - 28.3
     - nA
     - schematic, run 2
   * - Trim current at code 0 (12.5 max)
     - ff_hot, bits driven from 1.6 V
     -
     -
     - 1.24
     - pA
     - schematic, run 1
   * - Step of trim bit 0 (0.9 to 1.1)
     - ff_hot, bits driven from 1.6 V
     -
     - 1.054
     -
     - units
     - schematic, run 1
   * - Bias settling after a supply ramp (200 max)
     - worse of a fast and a slow ramp
     - 112.4
     - 147.0
     - 167.8
     - µs
     - schematic, run 1
   * - The same
     - worse of a fast and a slow ramp
     - 116.8
     - 152.5
     - 173.6
     - µs
     - extracted, run 8
   * - Period of B over A, minus one (±0.31, project)
     - each on Cref at code 16
     - -0.031
     - -0.031
     - +0.061
     - %
     - extracted, run 3
   * - Period of A on Cref
     - code 16
     - 41.97
     - 48.30
     - 52.72
     - µs
     - extracted, run 4
   * - Oscillator-domain power, logic excluded (12 max)
     - 1.8 V, tt, Cx = 10 pF
     -
     - 6.32
     -
     - µW
     - schematic, run 1
   * - The same
     - 1.8 V, tt, Cx = 10 pF
     -
     - 6.38
     -
     - µW
     - extracted, run 8
   * - Read of 5 pF after calibration (320 ± 8)
     - M = 128, every corner, with mismatch
     - 315
     - 318
     - 319
     - counts
     - model, run 1
   * - Code SNDR (50 min, stretch 58)
     - slow sine of Cx from 2 to 30 pF, M = 128
     - 61.7
     - 63.3
     - 65.2
     - dB
     - model, run 1
   * - Model minus transistors on Tx/Tref (±0.3)
     - 5 pF, tt
     -
     - +0.015
     -
     - %
     - model and schematic, run 1
   * - The same
     - 2 pF and 30 pF, tt
     - -0.002
     -
     - +0.029
     - %
     - model and schematic, run 1
   * - Calibrated read of 2, 5 and 30 pF against Cx/Cref (±2.5, project), with parameters from the schematic core; 30 pF misses on the drawn core
     - M = 128, every corner, with mismatch
     - -2.19
     -
     - +0.85
     - %
     - model, run 1
   * - Chopped read of 30 pF, calibrated at one supply limit and read at the other (±2.5), with parameters from the schematic core; misses on the drawn core
     - ss, 0 C, with mismatch
     - -1.52
     -
     - -1.19
     - %
     - model, run 1
   * - The same
     - ff, 70 C, with mismatch
     - -2.37
     -
     - -2.01
     - %
     - model, run 1

The specification holds the 5 pF ratio on the extracted core. There the present design reads -1.54% at tt, -1.62% at ss_cold and -1.77% at ff_hot, and misses ±1.5% at every corner (extracted, run 4). It misses by more at ff, 0.9 V, 70 C, which lies inside the specification's supply and temperature ranges. The 30 pF ratio reads -2.59%, -2.85% and -2.87% in the same run, which misses the project's ±2.0% at every corner and lies outside the specification's 2.5% accuracy at ss_cold and ff_hot at code 16, before any trim residual or quantisation. The node figure of that run is uncertain by several femtofarads on the extracted core (Design notes, Node figure on the extracted core). Most of the difference from the schematic is fixed time, because the extracted wiring of the comparator chain and of the reset paths lengthens each period (Design notes, Ramp node on the drawn core). The same fixed time makes the supply change of Tx/Tref fail the specification's ±0.5% on the drawn core at tt, because it weighs about twice as much at 0.9 V, where the periods are about half as long. A calibrated read of 30 pF on the drawn core therefore misses 2.5%, plain or chopped, and by more at ff, 0.9 V, 70 C, and the model's read and cross-supply rows hold only with their parameters from the schematic core. These rows stand in signoff/pending under extracted_core. The sign-off's converter figures come from the schematic core.

The trim figures of runs 1 and 2 belong to the present trim. Its widths were set without mismatch at ss_cold, where every step lies between 0.97 and 1.04 LSB (run 2). At tt and ff_hot the 15 to 16 step, at which every bit changes, narrows to 0.885 and 0.764 LSB, because the kit shifts the narrow low bits more with the corner than the wide high ones (Design notes, Binary trim of five devices). Over the 30 seeds of run 2 the 15 to 16 step lies 0.236 LSB rms about one LSB, every seed is monotonic, and the worst step, 1.502 LSB, is that of seed 19 from code 15 to 16. Every seed of both runs has a best code within ±0.5%.

The model now takes each oscillator's trip level as the ramp's peak less its slope times the fitted delay, builds B's current at any code from measured bit weights (codes 0, 1, 2, 4, 8 and 16), and computes each period's jitter from the slope and period of the net in use (Error model). Its rows above come from the present model and design (run 1), where its typical figures are the median of 10 samples at tt, and its minimum and maximum span tt, ss_cold and ff_hot with 10 samples each. The former model on the former design missed the specification's 2.5% at ff, 70 C when it calibrated at one supply limit and read 30 pF at the other, because the error that both oscillators share at 0.9 V, which the chopped read does not cancel, reached -2.57% at 30 pF on the transistors there; with the comparator's wells on followers the same read lies between -2.01% and -2.37% (run 1).

.. image:: trim_transfer.png
   :alt: trim transfer with the best code and residual of each seed

The trim plot (doc/trim_transfer.png) shows the nominal transfer of a matched pair, with a step of one part in 160 of A's current, and the best code and its residual for each of the 30 seeds of run 2.

.. image:: ratio_error.png
   :alt: read and ratio error against Cx at three corners

The error against Cx/Cref (doc/ratio_error.png): the model's calibrated read at M = 128 from 2 to 30 pF, sample 1 at each corner (run 6, doc/results/model_linearity.csv), and the transistors' Tx/Tref at code 16 at 2, 5 and 30 pF on the present design (run 1). The model's steps come from the count's quantisation at M = 128.

.. image:: code_spectrum.png
   :alt: code spectrum of the SNDR record

The code spectrum of the SNDR record (doc/code_spectrum.png): 256 conversions at M = 128 of a sine of Cx from 2 to 30 pF, tt, sample 1, 63.6 dB (model, run 6, doc/results/model_spectrum.csv). Both plots are drawn by ``make plots`` from the sign-off values and the model's tables. The model's curves and the spectrum belong to the former design and model; the transistor points of the error plot belong to the present design.

Conversion timing
-----------------

A rising edge of start with a nonzero preset and a valid trim code sets the conversion route (A on Cref, B on Cx). Eight clocks flush the synchronisers, the first B edge is discarded and the next opens the window. The window closes on the M-th B edge after that, when count takes the number of A periods and done rises. The conversion time is therefore about

    Tconv = 8 µs + 2·Tx + M·Tx, with Tx ≈ Tref·Cx/Cref.

Tref is A's period on Cref, 48.3 µs at tt on the extracted core (run 4). B's periods in the same run, 111.5 µs on 5 pF and 655.9 µs on 30 pF at tt, give a read at M = 128 of about 14.5 ms at 5 pF and 85.3 ms at 30 pF. An up counter that would pass 4095 ends the conversion with err, so M·Cx/Cref must stay below 4096.

With chop high, the window is split into two halves. A runs on Cref and B on Cx for the first M - floor(M/2) B periods. The oscillators then swap, eight clocks of guard pass, the first A edge is discarded, and B edges are counted over floor(M/2) A periods. count is the sum of both halves. The mismatch of the pair then cancels to first order at any supply, at the cost of one more discarded period and guard. The controller's chopped read is checked by the logic bench, and its effect by the model (cross_supply rows).

Calibration timing
------------------

Calibration runs 1024 clocks after rst_n is released, on recal, on a start while the code is invalid, and before every conversion while cal_each is high. It is a binary search on B's code from the top bit, with each timing of B on Cref (DB) bracketed between two timings of A on Cref (DA). Each measurement waits 1024 clocks after its route is set and counts clocks over 32 periods, 64 for B at the last two bits. A trial whose two DA differ by more than 2 clocks is repeated, up to three times. The search ends by timing the codes c - 1 to c + 2 around its result c over 64 periods and keeping the closest. Without repeats a calibration makes 19 measurements of about 800 periods in all, so it takes about

    Tcal = 19·1025 µs + 810·Tref,

which is about 59 ms with Tref = 48.3 µs (Controller, Calibration). On the former design, one power-up calibration on transistors at tt, the schematic core with the controller's RTL in co-simulation and 5 pF on Cx, found code 16 with busy low 57.98 ms after the release of rst_n (schematic, run 7, former design). Every wait for an oscillator edge is bounded by 4095 clocks, after which err rises, busy falls and the code is marked invalid.

Power and area
--------------

The oscillator domain draws 6.32 µW at 1.8 V, tt, with Cx = 10 pF, level shifters included and logic excluded (schematic, run 1), and 6.38 µW on the drawn core (extracted, run 8). Both figures include the comparator's two follower tails of 100 nA in each oscillator. A disabled oscillator still carries its mirror current through the park path to ground.

The drawn core (layout/cdc_core.tcl) holds both oscillators, both trim arrays with the bit buffers of B, the swap matrix, both reset paths and Cref, drawn about one axis with B's half the mirror image of A's. The mirrors of A and B form a cross-quad over two rows with a dummy at each row end, and the trim bits of both sides stand between the two rows. Each row's own nets run on third-metal tracks inside the row, and only nets that leave the row use the channel below it. Its bounding box is 699.7 µm by 246.5 µm, about 172,000 µm², read from the Magic log of ``make layout`` (run 5). Extracted with capacitance only, it holds 395 devices and 1145 capacitors (run 4). DRC and LVS are clean (run 3). The bias, the threshold divider, the level shifters and the controller are not drawn yet, so the macro's full area is not known.

.. image:: cdc_core_layout.png
   :width: 100%
   :alt: drawn core

The picture of the core (doc/cdc_core_layout.png) shows the former drawing, with the thermometer trim array and its decoder, and has not been drawn again from the present GDS.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Description
   * - 1
     - Sign-off run of ``bash .ci/run`` with an empty HOME on the present tree (19.0 minutes on 8 cores, 126.2 minutes of processor time): the converter benches at three corners, the 30-seed trim bench at ss_cold, the crossing bench at ff_hot, the model bench at three corners with 10 mismatch samples each, and the agree bench, all on the schematic core, with signoff/cdc_core.toml on the drawn core.
   * - 2
     - ``make trim-sweep`` on the present mirror, trim and cascode: charge currents at every trim code with the ramp held at vdd/6, over 30 seeds at ss_cold and without mismatch at each corner, on the schematic (doc/results/trim_sweep.csv).
   * - 3
     - ``signoff run signoff/cdc_core.toml`` on the present tree: DRC, LVS and the core bench (B's period over A's, each in turn on Cref at code 16) on the drawn core extracted with capacitance only, with bias and threshold from their schematics.
   * - 4
     - ``make -f tb/extracted.mk ratios`` on the present tree: the 5 pF and 30 pF ratio decks at every corner on the drawn core extracted with capacitance only, with bias, threshold and level shifters from their schematics (doc/results/extracted_ratios.txt).
   * - 5
     - ``make layout`` on the present tree: the core's GDS and the bounding box in Magic's log.
   * - 6
     - ``make model-records`` on the former model and design: the model bench at the three corners and at 0, 27 and 70 C with 2 samples each, and at ss_cold with 30 samples (doc/results/model_*.csv).
   * - 7
     - ``make -f tb/calibrate.mk calibrate-tt`` on the former design: the power-up calibration at tt, the schematic core with the controller's RTL in co-simulation and a digital clock (doc/results/calibration_tt.txt).
   * - 8
     - ``make -f tb/extracted.mk extracted`` on the present tree, of which the startup and 2 pF decks at every corner and the convert and power decks at tt were run, on the drawn core extracted with capacitance only, with bias, threshold and level shifters from their schematics (doc/results/extracted.txt, whose header names those runs). The convert deck at ss_cold and ff_hot and the 30-seed trim bench were not run on the present drawing. On the drawn core the supply change of Tx/Tref at 5 pF fails ±0.5% at tt, and the supply deck's run on this drawing was stopped in its net probe at 1.8 V (Design notes, Extracted core too slow for the converter benches).
   * - 9
     - ``signoff sim benches/extracted.toml ratio_30p --corner ff_hot`` on a copy of the present tree whose 30 pF ratio deck places 330 Ω between the pad and the 30 pF sensor, on the drawn core extracted with capacitance only, with bias, threshold and level shifters from their schematics. The copy is not part of the project.
