Error model
===========

The error model (``model/``) predicts the converter's counts from parameters measured on the oscillator blocks at one corner and mismatch sample. It runs the controller's calibration and reads clock by clock, so the calibrated code, the quantisation and the watchdog behave as in ``cdc_ctrl``. The command bench ``model`` (``benches/model.py``) simulates the blocks, fits the parameters and prints the model's figures. The bench ``agree`` (``benches/agree.py``) compares the model with the transistors on Tx/Tref at 2, 5 and 30 pF.

Period equation
---------------

Each oscillator (A and B) has its own parameters. The period on a capacitor net C is

.. math::

   T = \frac{(C + C_d)\,(v_{th} + V_{os})}{I - I_{leak}} + t_d + t_r(k),
   \qquad k = \frac{I - I_{leak}}{C + C_d},
   \qquad t_r(k) = t_{r0} + t_{s}\left(\frac{k_{ref}}{k} - 1\right)

where C is the whole capacitance of the cx or cref net (capacitor, switch junctions and gates, wire), as the ideal ratio takes it (design review D4). v\ :sub:`th` + V\ :sub:`os` is the ramp's level at the comparator's trip, and t\ :sub:`d` is the time from the trip to the reset edge. t\ :sub:`r` holds the rest of the period, which is the reset pulse, the release of the hold switch and the ramp's departure from a straight line between its ends and its middle.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - C of cref, on-chip part of cx
     - net probe of the scout run: both nets and the lines on them follow 95% of vth, and the charge taken is integrated on 1 pF
   * - I − I\ :sub:`leak`, C\ :sub:`d`
     - least-squares line of the ramp time per volt (20% to 80% of vth) against C, from Cref, 2 pF and 30 pF for B and from Cref and 30 pF for A
   * - V\ :sub:`os`, t\ :sub:`d`
     - least-squares line of the ramp's peak over vth against its slope k, over the same points: the peak is V\ :sub:`os` + k·t\ :sub:`d`
   * - t\ :sub:`r0`, t\ :sub:`s`
     - least-squares fit of the period left over by the ramp and t\ :sub:`d`, against k\ :sub:`ref`/k − 1, over the same points
   * - I(code) of B
     - ramp slope of B on Cref at code 0 and at each bit alone (codes 1, 2, 4, 8 and 16), times (Cref + C\ :sub:`d`)
   * - I\ :sub:`leak`
     - drain current of the off reset and hold switches on the net, in the middle of the ramp, at the corner's temperature
   * - period jitter
     - estimate from ``.noise`` (below)

Every point of the fit comes from the main run, in which A is timed on Cref again, because vth settled 2.4 mV apart in the scout and main runs at tt (design notes, Threshold apart in the model's two runs). The 5 pF period of B is simulated too and never enters the fit. The bench prints the model's error on it as ``period_5p_check_pct``.

The ramp goes on rising between the trip and the reset, so its peak on Cref stands about k·t\ :sub:`d` above the trip, 3 mV at tt and at ss_cold, and on 30 pF a fifteenth of that. The peak is therefore not taken as the trip level. The comparator's first stage was also tried as the trip, at the crossing of its output and its diode node, but it is not crossed before the reset in every sample, and the ramp's level at that crossing still moves with the slope (design notes, Trip at the comparator's balance). t\ :sub:`d` comes out between 300 and 490 ns at tt and ss_cold, the same on every net, and t\ :sub:`r` between 220 and 330 ns on Cref and between 590 and 920 ns on 30 pF.

B's current at any code is its current at code 0 plus the step of each set bit, each step measured with that bit alone. The sum is exact for the thermometer-coded array, whose codes 1, 2, 4, 8 and 16 turn on 1, 2, 4, 8 and 16 units, and it holds for a binary-weighted array as long as no bit's current depends on the others.

Supply
------

The threshold, the offset and the currents are measured again at each supply limit that the corner's own supply is not (0.9 V and 1.8 V), on a whole period of A on Cref and of B on 2 pF after the supply has moved and settled. The offset there is the peak over vth less k·t\ :sub:`d`, with t\ :sub:`d` as fitted at the corner's supply. The period left over by the equation at that supply is the supply's shift of t\ :sub:`r`, which holds for every capacitance. Between the simulated supplies every supply parameter is interpolated linearly in vdd, and beyond them the nearest is held, so a supply that changes with time (the 10 mV/ms ramp of design review R6) can be modelled.

Jitter
------

ngspice has no periodic noise analysis, so the period jitter is an estimate. A separate deck holds the ramp node of one oscillator (bias, threshold, oscillator and pinned trim, without KLU, which breaks ``.noise``) at vth and runs ``.noise`` from 10 Hz to 100 MHz twice. The model keeps two parameters from it:

* the comparator's input noise, the output noise at its first stage divided by its gain at 10 Hz,
* the current noise density of the mirror into the held node.

Each period's jitter is computed on the net in use, at its own slope k, current I and period T. The comparator's noise divided by k, and the charge noise of one ramp divided by I, add in power. The charge noise is the current noise density weighted by one period's window, \|sin(πfT)/(πf)\|², and integrated over the simulated band. A 30 pF period therefore carries about ten times the jitter of a Cref period (jitter_b_30p_ns against jitter_b_ns). Each period of the model gets an independent Gaussian draw with that deviation from a fixed seed. Flicker noise is correlated from one period to the next, which the model does not represent. The comparator is simulated at a static bias, so its noise during the trip is not simulated. The same deck serves both oscillators, with the mismatch of its own instance, and the current noise density is taken at code 16 and the corner's supply for every code and supply.

Pulling
-------

Both comparators take their threshold from the one vth tap. A reset drops the common source of the resetting oscillator's pair and kicks vth by a step Δv. While both oscillators run, as in a read, the model applies that step to the other one. If the other ramp's trip lies less than Δv/k after the reset, it crosses the lowered threshold at once, and its edge comes at the reset plus its t\ :sub:`d`. Pulling only brings an edge earlier. Near an integer ratio this locks the pair, and the count settles on the integer (design review S2). The calibration runs one oscillator at a time, so it sees no pulling.

Δv is measured in the main run of the bench as the largest step of vth within 1 µs of a reset, for A on 30 pF while B runs on Cref and for B on Cref while A runs on 30 pF, as the pair bench takes its row vth_kick. The model holds Δv at the corner's supply, and it takes the step as lasting through the band, so it does not follow vth's recovery through the tap.

Controller
----------

The sequence follows ``cdc_ctrl`` exactly. Clocks are 1 µs. An oscillator edge is seen at the clock after the second synchroniser flip-flop. A measurement sets the route, waits 1024 clocks, discards one edge and counts clocks over 32 (or 64) periods. A watchdog of 4095 clocks guards every wait for an edge. The search brackets each DB between two DA, repeats a drifted trial up to three times, times bits 1 and 0 over 64 periods, and ends with the final compare of codes c−1 to c+2. A read opens its window on the second edge of the timed oscillator after 8 guard clocks and counts the other oscillator's edges in the window. The chopped read swaps the oscillators for the second half. Every route change restarts an oscillator from reset.

Figures
-------

The bench prints these figures. One calibration at the corner's supply serves the four plain reads, which follow it in turn as after one power-up; each takes the ideal count as M·Cx/Cref of the nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Row
   * - read_5p_counts
     - cx net at 2.5 times the cref net (5 pF against 2 pF at the corner), plain read at M = 128
     - read_5p
   * - read_2p_err_pct, read_5p_err_pct, read_30p_err_pct
     - 2, 5 and 30 pF sensors plus the on-chip part of cx, plain read at M = 128
     - read_2p, read_5p_model, read_30p
   * - cross_supply_err_pct
     - chopped 30 pF read at M = 128, worse of calibration at 1.8 V read at 0.9 V and the reverse
     - cross_supply
   * - sndr_db
     - 256 back-to-back conversions at M = 128 of a sine from 2 to 30 pF held during each conversion, 7 cycles (coherent), code SNDR with DC left out
     - sndr, sndr_stretch
   * - period_5p_check_pct
     - model's period of B on 5 pF at code 16 over the simulated one, minus 1
     -
   * - td_a_ns, td_b_ns, tr_a_ns, tr_b_ns, tr_a_30p_ns, tr_b_30p_ns
     - t\ :sub:`d`, and t\ :sub:`r` on Cref and on 30 pF
     -
   * - jitter_a_ns, jitter_b_ns, jitter_a_30p_ns, jitter_b_30p_ns
     - period jitter on Cref and on 30 pF, B at code 16
     -
   * - current_b0_na to current_b16_na, current_b31_na
     - B's current at code 0 and each bit alone, and at code 31 from their sum
     -
   * - ratio_diff_pct, ratio_2p_diff_pct, ratio_30p_diff_pct (agree)
     - model's Tx/Tref at 5, 2 and 30 pF and code 16 over the ratio deck's (ratio, ratio_2p, ratio_30p), minus 1
     - model_agreement, model_agreement_2p, model_agreement_30p

The ratio decks of ``agree`` run on the schematic core, because the extracted core is too slow for them (``signoff/pending``, extracted_core). The agreement rows therefore compare the model with the schematic.

Runs
----

Figures of one ``signoff sim`` run of the bench ``model`` at tt and one at ss_cold, with two mismatch samples each, on the schematic. Sample 1 is shown, and the range over both samples where it differs. The run took 1.9 minutes at tt with two samples side by side, and 3.3 minutes at ss_cold one sample after the other, beside one other simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - read_5p_counts
     - 317
     - 316
   * - calibrated_code
     - 14 (17)
     - 15 (18)
   * - read_2p_err_pct
     - −0.61 (−0.61 to −0.59)
     - −0.03 (−0.03 to −0.01)
   * - read_5p_err_pct
     - −0.89 (−0.89 to −0.87)
     - −1.23 (−1.23 to −1.21)
   * - read_30p_err_pct
     - −1.71 (−1.71 to −1.64)
     - −1.98 (−2.02 to −1.98)
   * - cross_supply_err_pct
     - −1.97 (−1.97 to −1.90)
     - −1.86 (−1.86 to −1.84)
   * - sndr_db
     - 63.3 (62.5 to 63.3)
     - 62.3 (62.0 to 62.3)
   * - period_5p_check_pct
     - +0.042
     - −0.074
   * - current_a_na, current_b_na
     - 17.39, 17.82
     - 14.09, 14.46
   * - cd_a_ff, cd_b_ff
     - 12.01, 11.89
     - 14.06, 13.82
   * - vos_a_mv, vos_b_mv
     - −3.64, +1.56
     - −3.04, +2.27
   * - td_a_ns, td_b_ns
     - 348, 349
     - 453, 460
   * - tr_a_ns, tr_b_ns (Cref)
     - 278, 326
     - 258, 289
   * - tr_a_30p_ns, tr_b_30p_ns
     - 609, 802
     - 697, 825
   * - jitter_a_ns, jitter_b_ns (Cref)
     - 46.7, 45.2
     - 51.7, 50.1
   * - jitter_a_30p_ns, jitter_b_30p_ns
     - 446, 433
     - 465, 451
   * - current_b0_na, current_b1_na, current_b2_na, current_b4_na, current_b8_na, current_b16_na
     - 16.06, 16.17, 16.27, 16.50, 16.96, 17.82
     - 13.03, 13.12, 13.20, 13.39, 13.76, 14.46
   * - current_b31_na (sum of the bits)
     - 19.48
     - 15.80
   * - leak_a_pa, leak_b_pa
     - 1.83, 1.64
     - 0.12, 0.11
   * - kick_a_mv, kick_b_mv
     - 0.090, 0.088
     - 0.063, 0.062

B's current at code 31, built from code 0 and the five bits, is 19.4758 nA at tt sample 1. The former bench timed code 31 itself on the same sample and read 19.4755 nA (signoff sim of the model bench at tt before the bit weights).

cross_supply is a row at ss_cold and cross_supply_hot the same case at ff_hot. The runs above do not include ff_hot. Before the comparator's wells were put on followers, a sign-off run of .ci/run read the chopped 30 pF read after a calibration at the other supply limit at −2.10% to −2.56% at ff_hot, 2 of 10 samples outside 2.5%, which the model ascribes to the gain error of the 30 pF read at the low supply and not to the offsets, which the chopped read cancels. With the present comparator the same 10 samples read −1.92% to −2.46% (signoff sim of the model bench at ff_hot, schematic core), and −2.01% to −2.37% in the sign-off run of .ci/run after the model bench's supply ramps were written point by point (Design notes, Model bench sample on the divider's false solution).

The read errors are mostly the gain error that calibration on Cref cannot remove: C\ :sub:`d`, t\ :sub:`d` and t\ :sub:`r` weigh more on Cref than on the sensor. The planted fault ``pinned_trim_on_b`` (A's pinned trim units on B's summing node) drives the calibration to code 0 and reads 5 pF as 285 and 286 counts at tt (two samples, run on a patched copy before the present trip and jitter). The sign-off plants it only at a release, because it reruns read_5p over 30 model runs.

One ``signoff sim`` run of the bench ``agree`` at tt (no mismatch, 7.6 minutes) gave these ratios, model against the ratio decks on the schematic.

.. list-table::
   :header-rows: 1

   * - Sensor
     - Model
     - Transistors
     - Difference
   * - 2 pF (ratio_2p)
     - 0.99831
     - 0.99816
     - +0.015%
   * - 5 pF (ratio)
     - 2.4598
     - 2.4590
     - +0.034%
   * - 30 pF (ratio_30p)
     - 14.639
     - 14.636
     - +0.016%

Records
-------

``make model-records`` runs the model bench at the three corners (two samples each), at tt over 0, 27 and 70 °C (two samples each) and at ss_cold over 30 mismatch samples, then writes these tables into ``doc/results`` with ``model/records.py``. Each table names its source in its first line. A read that ends in the watchdog or an overflow is kept as a row with its failure, and a run that gave no parameters is listed in ``model_runs.csv``.

.. list-table::
   :header-rows: 1

   * - Table
     - Content
   * - model_linearity.csv
     - calibrated plain read error from 2 to 30 pF at tt, ss_cold and ff_hot (sample 1)
   * - model_spectrum.csv
     - bin powers of the SNDR record at tt (sample 1)
   * - model_grid.csv
     - 5 pF read at every supply of 0.9, 1.2, 1.5 and 1.8 V and temperature of 0, 27 and 70 °C at tt, after calibration at every other, plain and chopped
   * - model_supply_ramp.csv
     - calibration while vdd moves at 10 mV/ms up or down, then a 5 pF read at the supply reached
   * - model_cross_supply.csv
     - cross_supply_err_pct over the 30 samples at ss_cold
   * - model_runs.csv
     - every run of the target and whether it gave parameters

The committed tables were written by the model before its trip was taken from the peak against the slope and before each net carried its own jitter (design notes, Model offset taken at the ramp's peak), and they have not been written again since. In them every one of the 42 runs gave parameters and no read failed (``make model-records``, five runs at a time). Over the 30 samples at ss_cold, cross_supply_err_pct lies between −1.92% and −1.54%, read_5p_counts between 316 and 318, read_30p_err_pct between −2.14% and −1.33%, and sndr_db between 61.5 and 63.1 dB. A calibration during a 10 mV/ms rise from 0.9 V at ss_cold settles two codes below the one found at a steady supply and reads 5 pF 0.52% low, against 1.23% low without the ramp. The plain read at 1.8 V after a calibration at 0.9 V (tt, 0 °C) is 1.84% low and the chopped read 0.58% low.
