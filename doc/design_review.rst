Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second set of cases was raised later against the plan and the specification. Each finding below gives the failing case, its severity, the fix taken or the reason for none, and the bench or run that covers it. Bench names are those of ``signoff/alswap.toml``; a finding whose cure belongs to a part not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Comparator starves at 0.9 V, ss, 0 C: lvt \|Vt\| near 0.61 V leaves about 0.3 µA at a 0.3 V common mode, so the delay reaches 3% of Tref and the ratio at 5 pF reads 1.9% low.
     - serious
     - lvt input pair near W/L 150, well tied to its common source, tail with its own gate line (vpt) and Vdsat at or below 0.1 V.
     - bench ``comparator`` at every corner, printing the tail current at the crossing and the delay as a share of the period.
   * - R2
     - Ramp-node capacitance of about 60 fF (160 mirror units, a wide reset switch, two charge gates) reads 5 pF about 312 after calibration.
     - serious
     - One cascode between mirror and ramp node, the reset switch on each capacitor chosen by the selects, minimum charge and sense gates, Cd at or below 12 fF.
     - bench ``ratio``: the pair at 2, 5 and 30 pF with Cd and td fitted (rows ratio_5p, ratio_2p, ratio_30p, node_capacitance), and bench ``comparator``: the ramp's start voltage at 30 pF at every corner (row reset_residual).
   * - R3
     - Untrimmed spread against the ±10% trim range: with the plan's first sizes, σ near 7.7% puts about one part in five out of range.
     - serious
     - About 900 µm² a mirror and 20 µm² an input device, σ at or below 2.8%.
     - bench ``trim``, 30 fixed seeds at ss_cold (rows trim_in_range, trim_residual, trim_spread), on the schematic.
   * - R4
     - Non-monotonic trim at mid-scale: 125 pA weak-inversion units spread about 33%, so the 15 to 16 step is 1 ± 1.8 LSB and the residual reaches 0.87%.
     - serious
     - The trim is thermometer-coded, so every step switches one mirror unit of about 10% sigma (kit's model at ss, 0 C), and it is monotonic by construction. The search ends by comparing the codes c - 1 to c + 2 around its result c and keeps the closest.
     - ``make trim-sweep``: all 32 codes over 30 seeds at ss_cold, recording the worst step, the step spread and the residual at the best code (doc/results/trim_sweep.csv). bench ``logic``: a non-monotonic step at codes 15 to 16, where the final compare must return to code 15 (row logic_bench).
   * - R5
     - An off trim unit leaks when vaon (1.6 V) is below vdd (1.8 V), by more than a unit at ff, 70 C.
     - serious
     - Every control from the controller is re-buffered by an inverter pair supplied from vdd inside the block it enters.
     - bench ``crossing`` at ff_hot (vdd 1.8 V, 70 C) with the bits driven from 1.6 V, each bit toggled alone (rows ``crossing_leak`` and ``crossing_lsb``).
   * - R6
     - Calibration under a 10 mV/ms supply ramp keeps code 23 (5 pF reads about 307), and DA taken before the bias settles trims B low.
     - serious
     - Wait 1024 clocks after reset and after every enable or swap, discard the first period, bracket each DB between two DA and repeat a trial whose DA differ by more than 2 clocks, at most three times.
     - bench ``logic``: A's period steps twice during a search, and drifts at every measurement so that every trial runs out of repeats (row logic_bench). The model calibrates while vdd moves at 10 mV/ms from 0.9, 1.2 and 1.8 V at tt, ss_cold and ff_hot and reads 5 pF within -0.52% to -2.25%, at codes 13 to 15 (``make model-records``, doc/results/model_supply_ramp.csv, model with parameters from the schematic).
   * - R7
     - A code found at 0.9 V is off by up to 0.7% per σ of comparator offset at 1.8 V.
     - serious
     - The chopped read (input chop), which swaps the oscillators at half the window and adds the two halves, and a calibration before every conversion (input cal_each).
     - bench ``logic``: chopped reads against the reference model, overflow in each half, and cal_each (row logic_bench). Model rows cross_supply at ss_cold and cross_supply_hot at ff_hot (bench ``model``, 10 samples); see S1.
   * - R8
     - No wait is bounded: with vdd below the comparator's minimum, or a dip during a long window, busy stays high and err low for ever.
     - serious
     - A 12-bit clock counter bounds every wait for an oscillator edge. On expiry err rises, busy falls and the trim is marked invalid.
     - bench ``logic``: cases that stop osc_a or osc_b during calibration and during a window.
   * - R9
     - Calibration quantisation: half a step (0.31%) plus one clock on DA and DB (0.21% at 960 clocks) exceeds the 0.4% of the read budget.
     - moderate
     - Kept in the read budget; the read still fits 8 counts if the other terms hold. B is timed over 64 periods at the last two trial bits and in the final compare.
     - bench ``logic``: decisions at 1 and 2 clocks either side of DA over 32 and over 64 periods, with ties in the final compare (row logic_bench). Model row read_5p (bench ``model``, 10 samples at every corner).
   * - R10
     - Reset-switch charge injection of 19 fC at ss_cold and 85 fC at ff_hot, half of it on the ramp, costs 1.3% to 2.2% at 5 pF.
     - serious
     - The same reset path on both capacitors: a wide switch that opens first while a small hold switch keeps the node at ground and drains its charge, then opens 50 to 80 ns later. The injection then acts as a fixed time shared by both oscillators.
     - bench ``ratio`` at 2, 5 and 30 pF (rows ratio_5p, ratio_2p, ratio_30p) and bench ``comparator`` (row reset_residual), at every corner; see D2 and D3.


Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A code found at 1.8 V is used for a 30 pF read at 0.9 V, ss, 0 C. The fixed delays (-1.21% at 30 pF), Cd (-0.56%) and the trim residual (0.4%) already use about -2.2%, and the comparator offsets shift by up to 0.7% per sigma between the two supplies, so a two-sigma part reads near -3.6% against the 2.5% of the specification. No row sees it, because read_5p calibrates and reads at one corner and supply_ratio runs without mismatch.
     - serious
     - The controller has a chopped read (input chop): the oscillators swap at half the window and the two halves add, so the pair's mismatch cancels to first order. The model calibrates at one supply limit and reads 30 pF with the chopped read at the other. At ss, 0 C it reads -1.56% to -1.92% over 10 samples, but at ff, 70 C it reads -2.10% to -2.56%, 2 of 10 samples outside 2.5% (sign-off run of .ci/run, schematic), because the error both oscillators share at 0.9 V is not cancelled by the chop: the transistors read -2.57% on a plain 30 pF ratio at ff, 0.9 V, 70 C. That part is open. The case holds on transistors: over six mismatch seeds at ss, 0 C, the pair's period ratio at code 16 moved by -1.47% to +1.62% between 0.9 V and 1.8 V, about half of each seed's own untrimmed offset, which is the share of the comparator offsets over VDD/3 (trim bench at ss_cold with the supply at 0.9 and 1.8 V, schematic, first cut).
     - bench ``model``, rows cross_supply (ss_cold) and cross_supply_hot (ff_hot), and bench ``logic`` for the chopped read itself.
   * - S2
     - Both comparators hang on one vth tap of about 0.9 MΩ. A reset of A drops the common source and well of A's pair by about 0.3 V and couples charge into vth through the threshold-side device. With 10 pF of decoupling vth dips 2.4 mV, and at 30 pF B's ramp (0.67 mV/µs) can fire up to 3.6 µs early on A's reset, so a ratio just above 15 locks to 15.00.
     - serious
     - vth is decoupled by twelve accumulation-mode pfets, about 160 pF at every corner, so a 25 fC kick moves it by about 0.16 mV. The model pulls: while both oscillators run, a reset of one moves the other's edge to the reset when its ramp lies within the measured kick of vth (doc/model.rst, Pulling). The bench ``model`` measures each oscillator's kick at its corner and sample, 0.088 mV for both at tt (own ``signoff sim`` of the bench, schematic), which at 30 pF is a band of about 0.15 µs, too narrow to lock a pair whose periods differ by 0.03%.
     - bench ``pair``: both oscillators on transistors with Cref and Cx for an ideal ratio of 15.03, printing the ratio and the largest vth step within 1 µs of an A reset (row ``vth_kick``). tests/test_model.py reads Cx at 15.05 Cref at M = 128: 1926 with no kick, 1920 with a 2 mV kick, which locks the pair at 15, and 1926 with 0.2 mV.


Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The start-up row passes with a dead bias: with the start-up pull-down removed from cdc_bias, the loop rests at 1.25 pA at ss_cold and the settle time reads 0.06 µs.
     - serious
     - The startup bench runs the whole analog macro with its oscillators off, judges the final current of both ramps against 10 to 40 nA (outside reads as the whole run), and prints the pull-down's own current.
     - bench ``startup`` at every corner (row ``bias_startup``), and the planted fault ``dead_bias``, which must fail that row.
   * - D2
     - The two reset paths differ: the cx switch (W 24 µm, released through L 6 µm) leaves 18 to 28 fC on 30 pF that the 2 µm Cref switch does not, and calibration, which runs both oscillators on Cref, cannot see it. 2 pF read +1.56% (tt) and +2.03% (ss_cold), 30 pF -1.98% and -2.28%.
     - serious
     - Both capacitors get the same path and driver: a wide nfet_01v8 (W 20 µm) that discharges 30 pF within the pulse, and a hold switch (nfet_01v8_lvt W 1 µm) that keeps the node at ground while the wide one opens and is released 50 to 80 ns later by a timer of two vpt units. The oscillator's timer capacitor was removed to shorten the fixed delay (pulse 113, 79 and 71 ns at ss_cold, tt and ff_hot). ratio_2p and ratio_30p were tightened to ±2.0%. The ramp-node capacitance stays above its 12 fF row (13.3 to 17.0 fF, most of it the comparator's sense device near the trip), after three resizes of the comparator that each broke another row.
     - bench ``ratio`` at 2, 5 and 30 pF at every corner (rows ratio_5p, ratio_2p, ratio_30p at ±2.0%, node_capacitance), on the schematic core in the sign-off, and on the extracted core by ``make -f tb/extracted.mk extracted`` (signoff/pending, extracted_core).
   * - D3
     - reset_residual sampled v(cx) when rst fell, about 200 ns before the switch's gate was low, so it read +0.0027% where the true start was -0.153% of vth at tt.
     - serious
     - The figure is the lowest level of the 30 pF net within 1 µs after rst falls. On the old cx switch at tt it reads -0.1528%, so the row now fails on the case it guards. On the present path it reads -0.13% to -0.20%, the dip of the wide switch's channel charge before the hold drains it; meeting 0.01% of vth on 30 pF needs under 1.2 fC, which a switch sized for 30 pF does not reach. The row stays in ``signoff/pending`` with its figure.
     - bench ``comparator`` at every corner (row reset_residual).
   * - D4
     - The ideal ratio took Cx and Cref as the capacitor and one estimated wire, so the junctions and gates of the switches on the two nets counted as oscillator error.
     - moderate
     - Each bench forces the cx and cref nets, with the charge and sense lines joined to them, along 95% of vth and integrates the charge they take, so the ideal holds every capacitance of the two nets in the netlist that is simulated, extracted or not. The method uses net names only, and a net that does not follow, a closed reset switch or a missing line voids the run. It leaves out the top 5% of the swing and charge that moves only at a reset or the trip.
     - benches ``ratio``, ``pair``, ``supply`` and ``convert``; ``tests/test_net_probe.py`` runs the probe on a stand-in with known capacitors and on the two voiding cases.
   * - D5
     - trim_load took trim_in at any time, so a load in the middle of a 30 pF window raised B's current for half the window and the count read about 24 of 1920 low with done high and err low.
     - moderate
     - trim_in is taken only while the controller is idle or calibrating. A load during a conversion must be held until busy falls.
     - bench ``logic``: a trim_load at mid-window must leave the code and the count alone (row logic_bench); it failed on the former controller.
   * - D6
     - start was level-sensitive, so a host that held it until done saw back-to-back conversions.
     - moderate
     - A conversion starts on a rising edge of start.
     - bench ``logic``: start held high through done must give one conversion (row logic_bench); it failed on the former controller.
   * - D7
     - Trim units are single 5.6 µm² devices, so a binary step from 15 to 16 spreads about 1 LSB by the hand figure from A_VT (0.50 LSB in the kit's model).
     - serious
     - Thermometer-coded trim, one mirror unit a step.
     - ``make trim-sweep`` at ss_cold (doc/results/trim_sweep.csv), and bench ``trim`` with 30 seeds at ss_cold (rows ``trim_in_range``, ``trim_residual``, ``trim_spread``), on the schematic core; the trim rows on the extracted core are pending under extracted_core.
   * - D8
     - The schematics were written by a generator from text netlists, as grids of devices with a label on every pin.
     - moderate
     - The generator and its text netlists were removed, and the .sch files are the sources. Every leaf is now drawn with wires in signal-flow order, with net labels only on supplies, bias lines and ports and the reason for each size beside its device, or once for a group of equal devices in the trim arrays. The netlists therefore name inner nets by number. The decoder lines of cdc_trim run as horizontal buses above its gates.
     - For each redrawn leaf, a netgen comparison of its netlist before and after the redraw (same devices, names and sizes, circuits match uniquely), then LVS of the drawn core against the netlists of the schematics (signoff/cdc_core.toml, check lvs).


Found in the project's own runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The bias's mirror devices and the oscillator's mirror were single devices of 160 and 144 fingers in the schematics, while the core draws 144 separate units. In the kit's model a finger of a fingered device carries about 20% more current than a lone unit at ss_cold, so the drawn core ran 23% slow from the schematic's vpb (A's period 63.7 µs against 48.4 µs at ss_cold).
     - serious
     - MP1, MP2 and MS2 of cdc_bias and MM of cdc_osc are separate units written with mult, as they are drawn.
     - No row fails on this case yet: core_period_match compares B with A, which share the fault, and was met before and after the fix. Bench ``core`` of signoff/cdc_core.toml prints A's period on the extracted core beside the row (63.7 µs at ss_cold before, 52.4 µs after, against 47.6 µs on the schematic); the alswap benches that would judge the absolute current on the extracted core are pending (extracted_core).
   * - P2
     - A probe that forced nets through 1 mΩ made the extracted core take picosecond steps, so every ratio deck timed out on it.
     - moderate
     - The probe forces through 1 Ω.
     - own runs of the 30 pF deck on the extracted netlist (doc/design_notes.rst, Probe of a milliohm on the extracted core).
   * - P3
     - The model rows read_2p, read_5p_model and read_30p named no corners, so the sign-off judged them at tt only, while the specification asks for every corner.
     - moderate
     - The rows name tt, ss_cold and ff_hot; the model bench already ran there.
     - bench ``model``; the values at ss_cold and ff_hot of the sign-off run lay within the rows before the change (doc/design_notes.rst, Model rows judged at one corner).
   * - P4
     - The model bench took the delay t\ :sub:`d` at the corner's supply when it read at the other supply limit, so the cross-supply rows missed the delay's shift with the supply.
     - moderate
     - The bench times a whole period of A on Cref and B on 2 pF at each other supply limit, and the fit takes the period left over as that supply's shift of t\ :sub:`d`.
     - bench ``model``, rows cross_supply and cross_supply_hot: at ff_hot two samples moved from -3.06% and -3.21% to -2.56% and -2.54% (own signoff sim).
   * - P5
     - On the first drawing each oscillator's charge and sense lines ran from its row down past Cref to the swap matrix, about 63 fF of wire, most of it to nets that stay put. That wire counts with the ramp node, not with Cx or Cref, so B's node read 81.3 fF against 11.9 fF on the schematic and 30 pF read -4.76% at tt on the extracted core.
     - serious
     - Partly mended: the swap gates stand in each oscillator's row between its comparator and its charge path, so the cx and cref nets carry the long wire. The node reads 56.2 fF and 30 pF -3.75% at tt; 29 fF of the node is still the lines' own wiring and about 15 fF is wiring not yet found (doc/design_notes.rst, Charge and sense lines add to the ramp node on the drawn core). Listed under extracted_core and node_capacitance in signoff/pending.
     - ``make -f tb/extracted.mk extracted`` (doc/results/extracted.txt), whose node_capacitance figure reads the lines: 81.3 fF on the first drawing and 56.2 fF on the present one at tt, and 27.1 fF in an own run of the same deck with the lines' wiring capacitors taken out.
   * - P6
     - The core bench times A's first turn 0.6 ms after power-up. On the redrawn core A's period still drifts -0.47% between its two turns at ss_cold, and the straight line through them leaves +0.276% in core_period_match against its 0.31%, most of which is settling and not a difference between A and B.
     - minor
     - None yet: the row is met, and the bench is unchanged. Why the redrawn core settles slower at ss_cold was not examined.
     - signoff run of signoff/cdc_core.toml (+0.276% at ss_cold), and an own run of the same deck with the first turn at 1.6 ms (+0.032%, drift 0.002%); doc/design_notes.rst, Core row at ss_cold on the redrawn core.
   * - P7
     - The model bench stepped up to 5 µs, and at ss_cold sample 4 one step crossed the 10 µs start-up ramp of vdd: the res_xhigh_po divider of cdc_vth settled on its false solution (vth 1,911 V, vcas -805 V) and the scout run stopped, so seven alswap rows had no value for that sample and the sign-off failed.
     - moderate
     - The model bench writes each supply ramp as points 0.25 µs apart, so no step crosses a ramp (doc/design_notes.rst, Model bench sample on the divider's false solution).
     - signoff sim of the model bench at ss_cold, 5 samples, schematic core: sample 4 stopped before the change and every sample ran after it; sign-off run of .ci/run.


Review after the drawn core
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The alswap configuration simulates the schematic core, which carries no wiring on its ramp lines, so its ratio, read and cross-supply figures are better than the drawn circuit's: B's node read 11.9 to 14.8 fF there against 56 to 59 fF extracted on the former drawing.
     - serious
     - Open. The core is redrawn (E5, E6) and its ratio decks run extracted as a make target, but the alswap rows still simulate the schematic core. ``signoff/pending`` (extracted_core) names every row that the drawn node and the drawn delays move: the ratio rows, node_capacitance, the convert rows, read_5p and the model's read and cross-supply rows, and model_agreement.
     - ``make -f tb/extracted.mk ratios`` (doc/results/extracted_ratios.txt); the alswap configuration with the core's layout key is the next step.
   * - E2
     - The model took the ramp's peak before the reset as the trip level, which holds the rise during the comparator delay; the fit cancelled it with a negative delay, and the pull then placed B's crossing after its own edge.
     - serious
     - The model fits each oscillator's peak over vth against its slope as Vos + k·td, so the offset is the level at the trip and td the crossing-to-reset time, positive; the pull uses td. A direct trip from the comparator's output was tried and dropped (doc/design_notes.rst, Trip at the comparator's balance).
     - tests/test_model.py fits synthetic ramps of known offset and delay back, in both orders; bench ``agree`` compares the model with the transistors at 2, 5 and 30 pF (rows model_agreement, model_agreement_2p, model_agreement_30p).
   * - E3
     - The model's jitter was Cref's at every capacitance, so a 30 pF read carried 0.011 counts rms against the 0.04 to 0.17 that its 15 times slower slope gives.
     - moderate
     - The comparator's input noise and the current noise are kept as parameters from .noise, and each period's jitter comes from the slope, current and period of the net in use. On 30 pF it reads about 430 to 490 ns a period against about 46 ns on Cref (model bench at tt and ss_cold, 2 samples, schematic).
     - tests/test_model.py: jitter scales as 1/slope; bench ``model``, rows sndr and sndr_stretch.
   * - E4
     - With cal_each set and a conversion waiting, a time-out in the clock where trim_load rose cleared busy and then the trim load set it again, so the controller idled with busy high.
     - moderate
     - A trim load is refused in the clock of a time-out.
     - bench ``logic``: both in one clock (row logic_bench); the former controller gives three failures on that case.
   * - E5
     - On the drawn core each ramp node carried 56 to 59 fF against the 20 fF budget, from the charge and sense lines on channel tracks and from isum through an L 0.5 cascode (gain about 19 by a DC sweep, 46 by the wiring removed).
     - serious
     - The core is redrawn compact: the mirrors as a cross-quad of wide devices near the charge paths (isum 87 fF of wiring against 269 to 297 fF), the cascode at L 3 (gain 134 at tt), and each row's own nets on tracks inside the row (chg 4.2 fF, sns 16.8 fF with the follower on it). B's node figure reads 29.2, 29.8 and 30.5 fF at tt, ss_cold and ff_hot, a figure uncertain by several femtofarads on the extracted core, and ratio_5p -1.54%, -1.62% and -1.77% against 1.5%. Three drawings are recorded (doc/design_notes.rst, Ramp node on the drawn core), and the row stays open under extracted_core.
     - ``make -f tb/extracted.mk ratios`` at tt, ss_cold and ff_hot (doc/results/extracted_ratios.txt).
   * - E6
     - The extracted core had 907 devices and 2,876 capacitors, so a ratio deck took 9 to 29 minutes and a convert deck 54 minutes.
     - serious
     - Four wide mirror devices a side and five binary trim devices a side with no decoder: 395 devices and 1,145 capacitors, above the goal of 350 devices because the comparator's tail of 48 fingers and the two followers add 128 devices. Without the KLU solver the 30 pF deck on the extracted core takes 116 s at tt and the core configuration's sign-off 135 s (doc/design_notes.rst, Extracted decks and the KLU solver). The processor budget of the whole sign-off is open (ci_two_cores).
     - the device and capacitor counts in doc/results/extracted_ratios.txt; ci_two_cores in ``signoff/pending``.
   * - E7
     - The comparator's pair was W/L 10, so at 0.9 V the common source rose within 80 mV of vdd at the trip, the tail left saturation and the sense gate's charge landed on the ramp: node 14.8 fF at ss_cold and 23.2 fF at ff, 0.9 V, 70 C.
     - serious
     - The pair is W 28 µm L 0.7 µm (W/L 40) at the former gate area, and each pair device's well is driven by a source follower of its own gate, so the sense device's gate-to-well voltage holds still while the pair steers; the tail is 48 fingers of W 2 µm L 2 µm, with 122.8 mV of Vsd at the trip at ss_cold against a Vdsat of 43.4 mV (doc/design_notes.rst, Comparator wells on followers). node_capacitance reads 7.54, 9.18 and 8.32 fF at tt, ss_cold and ff_hot, comparator_delay 0.094% at ss_cold, and the model's cross_supply_hot -2.01% to -2.37% over 10 samples, all met on the schematic core in the sign-off run of .ci/run. At ff, 0.9 V, 70 C the node still reads 17.08 fF and 30 pF -2.33% against the project's 2.0%, listed under crossing_runs.
     - bench ``ratio_30p`` (node_capacitance) at every corner and at ff_low_supply through benches/crossings.toml; bench ``model`` at ff_hot (cross_supply_hot).
   * - E8
     - The drawn core's fixed time moves Tx/Tref over 0.5% from 0.9 to 1.8 V and puts 30 pF outside 2.5%.
     - serious
     - None yet; listed under extracted_core.
     - ``make -f tb/extracted.mk ratios`` (30 pF); the supply change is not simulated there.


Rows against the case they guard
--------------------------------

Each project row of the model, and the trim rows after the trim bench took its 1 µs maximum step, was run once on a copy with the case it guards planted, at one corner, through ``signoff sim`` on the schematic. None of these copies is part of the project; the faults that CI plants are the ``[[fault]]`` entries of ``signoff/alswap.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Row
     - Case planted in the copy
     - Result
   * - read_2p, read_5p_model, read_30p
     - A's pinned trim units wired onto B's summing node (tests/faults/pinned_trim_on_b.patch), so that no code brings B to A
     - tt, 2 samples: -10.00% and -9.20% at 2 pF, -10.96% and -10.63% at 5 pF, -11.54% and -11.16% at 30 pF, all outside 2.5%. cross_supply read -1.60% and -1.48% on the same copy, because the chopped read cancels the mismatch.
   * - cross_supply
     - the chop removed from the model's cross-supply read (model/reads.py, chop=False)
     - ss_cold, 10 samples, on the model before P4: -3.27% to -1.40%, 3 of 10 outside 2.5%; with the chop the sign-off run of .ci/run read -1.56% to -1.92% on the same samples.
   * - model_agreement
     - the node capacitance left out of the fit (model/fit.py, Cd = 0)
     - tt: model ratio 2.4749 against 2.4590 from the ratio deck, +0.648% against 0.3%.
   * - trim_in_range, trim_residual
     - A's pinned trim units wired onto B's summing node (tests/faults/pinned_trim_on_b.patch), on the trim bench with its 1 µs maximum step
     - ss_cold, 2 samples: no code in range on either sample, best code 0 with a residual of -9.52% and -9.31% against ±0.5% (signoff sim of the trim bench, schematic). The same bench meets both rows over 30 seeds on the product (run of .ci/run).
