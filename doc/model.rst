Error model
===========

The error model (``model/``) predicts the converter's counts from parameters measured on the oscillator blocks at one corner and mismatch sample. It runs the controller's calibration and reads clock by clock, so the calibrated code, the quantisation and the watchdog behave as in ``cdc_ctrl``. The command bench ``model`` (``benches/model.py``) simulates the blocks, fits the parameters and prints the model's figures. The bench ``agree`` (``benches/agree.py``) compares the model with the transistors on Tx/Tref at 5 pF.

Period equation
---------------

Each oscillator (A and B) has its own parameters. The period on a capacitor net C is

.. math::

   T = \frac{(C + C_d)\,(v_{th} + V_{os})}{I - I_{leak}} + t_d(k),
   \qquad k = \frac{I - I_{leak}}{C + C_d},
   \qquad t_d(k) = t_{d0} + t_{s}\left(\frac{k_{ref}}{k} - 1\right)

where C is the whole capacitance of the cx or cref net (capacitor, switch junctions and gates, wire), as the ideal ratio takes it (design review D4). B's current depends on the trim code. The trim array adds one thermometer-coded unit a step, so B's current is taken as linear in the code from 0 to 16 and from 16 to 31.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - C of cref, on-chip part of cx
     - net probe of the scout run: both nets and the lines on them follow 95% of vth, and the charge taken is integrated on 1 pF
   * - I − I\ :sub:`leak`, C\ :sub:`d`
     - least-squares line of the ramp time per volt (20% to 80% of vth) against C, from Cref, 2 pF and 30 pF for B and from Cref and 30 pF for A
   * - I(code) of B
     - ramp slope of B on Cref at codes 0, 16 and 31 times (Cref + C\ :sub:`d`)
   * - v\ :sub:`th` + V\ :sub:`os`
     - highest level of the ramp before its reset, on Cref at the corner's supply
   * - t\ :sub:`d0`, t\ :sub:`s`
     - least-squares fit of the period left over by the first term, against k\ :sub:`ref`/k, over the same points
   * - I\ :sub:`leak`
     - drain current of the off reset and hold switches on the net, in the middle of the ramp, at the corner's temperature
   * - period jitter
     - estimate from ``.noise`` (below)

The 5 pF period of B is simulated too and never enters the fit. The bench prints the model's error on it as ``period_5p_check_pct``.

t\ :sub:`d` is an effective delay. Besides the comparator delay, the reset pulse and the loop logic, it carries the ramp's departure from a straight line, because the slope is taken between 20% and 80% of vth. t\ :sub:`s` came out negative at every corner run so far (t\ :sub:`d` near −5 µs on 30 pF at ss_cold), which points to a ramp that is faster near ground than in its middle. That was not examined further. The model reproduces the 5 pF period within 0.04% all the same.

Supply
------

The threshold, the offset, the currents and the delay are measured again at each supply limit that the corner's own supply is not (0.9 V and 1.8 V), on a whole period of A on Cref and of B on 2 pF after the supply has moved and settled. The period left over by the equation at that supply, with t\ :sub:`d` as fitted at the corner's supply, is the supply's shift of t\ :sub:`d`, which holds for every capacitance. Between the simulated supplies every supply parameter is interpolated linearly in vdd, and beyond them the nearest is held, so a supply that changes with time (the 10 mV/ms ramp of design review R6) can be modelled.

Jitter
------

ngspice has no periodic noise analysis, so the period jitter is an estimate. A separate deck holds the ramp node of one oscillator (bias, threshold, oscillator and pinned trim, without KLU, which breaks ``.noise``) at vth and runs ``.noise`` from 10 Hz to 100 MHz twice:

* the comparator's output noise at its first stage, divided by its gain at 10 Hz, gives an input noise that is divided by the ramp slope,
* the current noise of the mirror into the held node is weighted by one period's window, \|sin(πfT)/(πf)\|², and gives the charge noise of one ramp, which is divided by I.

The two add in power, and each period of the model gets an independent Gaussian draw with that deviation from a fixed seed. Flicker noise is correlated from one period to the next, which the model does not represent. The comparator is simulated at a static bias, so its noise during the trip is not simulated. The same deck serves both oscillators, with the mismatch of its own instance.

Pulling
-------

Both comparators take their threshold from the one vth tap. A reset drops the common source of the resetting oscillator's pair and kicks vth by a step k. While both oscillators run, as in a read, the model applies that step to the other one: if the other ramp's crossing of vth lies less than k divided by its slope after the reset, it crosses the lowered threshold at once, and its edge comes at the reset plus its trip delay t\ :sub:`d`. Pulling only brings an edge earlier. Near an integer ratio this locks the pair, and the count settles on the integer (design review S2). The calibration runs one oscillator at a time, so it sees no pulling.

k is measured in the main run of the bench as the largest step of vth within 1 µs of a reset, for A on 30 pF while B runs on Cref and for B on Cref while A runs on 30 pF, as the pair bench takes its row vth_kick. The model holds k at the corner's supply, and it takes the step as lasting through the band, so it does not follow vth's recovery through the tap.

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
   * - ratio_diff_pct (agree)
     - model's Tx/Tref at 5 pF and code 16 over the ratio deck's, minus 1
     - model_agreement

The ratio deck of ``agree`` runs on the schematic core, because the extracted core is too slow for it (``signoff/pending``, extracted_core). model_agreement therefore compares the model with the schematic.

Runs
----

Figures of one ``signoff sim`` run of the bench ``model`` at the three corners with two mismatch samples each, on the schematic (``make model-records``, first step, with the model bench in the configuration). Sample 1 is shown. A run took about 95 s at tt, 80 s at ss_cold and 90 s at ff_hot, five at a time beside other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - read_5p_counts
     - 317
     - 316
     - 316
   * - calibrated_code
     - 14
     - 15
     - 14
   * - read_2p_err_pct
     - −0.61
     - −0.03
     - −0.20
   * - read_5p_err_pct
     - −0.89
     - −1.23
     - −1.41
   * - read_30p_err_pct
     - −1.60
     - −2.04
     - −2.00
   * - cross_supply_err_pct
     - −1.97
     - −1.92
     - −2.56
   * - sndr_db
     - 63.6
     - 62.1
     - 64.2
   * - period_5p_check_pct
     - +0.0002
     - −0.0008
     - −0.035
   * - current_a_na, current_b_na
     - 17.39, 17.82
     - 14.09, 14.46
     - 26.24, 26.82
   * - cd_a_ff, cd_b_ff
     - 11.69, 11.86
     - 13.78, 13.82
     - 11.56, 11.52
   * - vos_a_mv, vos_b_mv
     - −0.71, +4.34
     - −0.15, +5.37
     - −0.57, +4.72
   * - jitter_a_ns, jitter_b_ns
     - 46.8, 45.3
     - 51.9, 50.3
     - 32.2, 31.2
   * - leak_a_pa, leak_b_pa
     - 1.83, 1.64
     - 0.12, 0.11
     - 45.6, 40.9
   * - kick_a_mv, kick_b_mv
     - 0.088, 0.088
     - 0.064, 0.063
     - 0.128, 0.126

cross_supply is a row at ss_cold and cross_supply_hot the same case at ff_hot. At ff_hot the chopped 30 pF read after a calibration at the other supply limit reads −2.56%, which the model ascribes to the gain error of the 30 pF read at the low supply and not to the offsets, which the chopped read cancels.

The read errors are mostly the gain error that calibration on Cref cannot remove: C\ :sub:`d` and t\ :sub:`d` weigh more on Cref than on the sensor. The planted fault ``pinned_trim_on_b`` (A's pinned trim units on B's summing node) drives the calibration to code 0 and reads 5 pF as 285 and 286 counts at tt (two samples, run on a patched copy). The sign-off plants it only at a release, because it reruns read_5p over 30 model runs.

One ``signoff sim`` run of the bench ``agree`` at tt (no mismatch, about 2.5 minutes) gave a model ratio of 2.4601 against 2.4590 from the ratio deck on the schematic, so ratio_diff_pct is +0.046%.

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

In the committed tables every one of the 42 runs gave parameters and no read failed (``make model-records`` on the present model and schematics, five runs at a time). Over the 30 samples at ss_cold, cross_supply_err_pct lies between −1.92% and −1.54%, read_5p_counts between 316 and 318, read_30p_err_pct between −2.14% and −1.33%, and sndr_db between 61.5 and 63.1 dB. A calibration during a 10 mV/ms rise from 0.9 V at ss_cold settles two codes below the one found at a steady supply and reads 5 pF 0.52% low, against 1.23% low without the ramp. The plain read at 1.8 V after a calibration at 0.9 V (tt, 0 °C) is 1.84% low and the chopped read 0.58% low.
