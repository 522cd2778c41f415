Design notes
============

Each entry records a design failure met while the first cut was built, its cause and the fix. Figures are from the schematic in ngspice, in the run named.

Bias start-up slow at ss_cold
-----------------------------

After a fast supply ramp the bias took 295 µs to settle at ss_cold. The start-up leg injected into vnb, but the 3.7 MΩ source resistor of the beta multiplier limited how fast the nfet pair pulled vpb down. An inverter on the sense node now drives an nfet that pulls vpb down directly, and settling fell to 73 µs (own transient of the startup bench at ss_cold).

Bias current pulled by the supply
---------------------------------

The bias current rose 16.5% from 0.9 V to 1.8 V because of drain-induced barrier lowering in the multiplier's wide nfet, whose drain sat on vpb. An lvt cascode on vnb was added in its drain, and the rise fell to 9.6%, of which about 6% is the test load's own drain sensitivity (operating-point runs at tt).

Finger counts and ngspice's compatibility mode
----------------------------------------------

The sign-off runs ngspice with ``ngbehavior=hsa``. Without it, a pfet_01v8_lvt of W 89.6 µm in 160 fingers is binned on its total width and carries about a third of what 160 separate W 0.56 µm units carry at the same gate voltage. Every own deck now uses the same mode, and the mirrors, the bias diode and the trim units were sized with it. Under that mode the 160-finger diode carries 160 times one unit's current.

Poly resistors silent in .noise
-------------------------------

The body of the kit's res_xhigh_po is an expression, and ngspice gives such a resistor no thermal noise. The vth tap read 2.6 nV/√Hz at 1 kHz against 101.6 nV/√Hz for linear resistors of the same value, which matches 4kTR of the 0.94 MΩ tap (noise run at tt). Noise estimates take linear resistors of the same value in place of the divider.

Threshold decoupling weak at 0.9 V
----------------------------------

The first vth decoupling was inverted pfets with the gate on vth and the channel on vdd. At 0.9 V and 0 C only 0.6 V of gate drive remained, and the ten devices gave 48 pF against 121 pF at tt, so a 25 fC comparator kick moved vth by 0.52 mV. The devices now work in accumulation (gate above its n-well). A third of them go from vth to vdd and two thirds from vth to vss, as the divider splits, so vth also starts near VDD/3 during the supply ramp. The twelve devices give 157, 161 and 167 pF at ss_cold, tt and ff_hot (AC runs at 10 kHz), and the kick falls to about 0.16 mV.

Charge gates stall at ss_cold
-----------------------------

A transmission gate with an nfet_01v8 had only 0.6 V of gate drive at 0.9 V and 0 C. It read 8 MΩ at 0.3 V and passed about 3 nA, far below the 20 nA ramp current. Every transmission gate of the swap matrix now uses nfet_01v8_lvt W 0.42 µm, which reads 479 kΩ at 0.3 V and drops 10 mV at 20 nA. Its off leakage is 3.8 pA at ff_hot.

Trim switch drop with the well on vdd
-------------------------------------

With the well of each trim switch on vdd, 0.2 V of reverse well bias at 0.9 V raised the switch threshold, and bit 4 dropped 75 mV at ss_cold. Each switch now has its well on its own source and the width doubles with the bit (0.5 to 8 µm). The worst drop is 28 mV.

lvt switches leak
-----------------

A pfet_01v8_lvt of W 1 µm and L 0.35 µm leaks 256 nA at ff_hot, and still 450 pA at L 2 µm, far above a trim unit. The trim switches are standard pfet_01v8, under 1 pA off, and lvt pfets stay only in the reset logic pull-ups, at L 0.5 µm.

Comparator load at ss_cold
--------------------------

With an nfet_01v8 load the comparator's diode sat at 0.61 V at ss_cold, which left the input device only 0.06 V and the comparator little gain. The load is nfet_01v8_lvt W 8 µm L 2 µm.

Comparator tail short of its current
------------------------------------

Tail fingers of W 6 µm against a W 1 µm vpt reference gave 0.93 µA in place of 1.2 µA, through the narrow-width shift of the threshold. The tail is now 24 fingers of W 1 µm L 1 µm, the reference's own geometry.

Firing level moved with vdd
---------------------------

A plain inverter after the comparator tripped near VDD/2, and with a comparator gain near 10 the firing level moved by 27 mV at tt and 91 mV at ff_hot with vdd. The inverter was replaced by a detector loaded with one vpt unit, which trips near the comparator's balance, and the firing level now stays within about ±5 mV.

Pulse latch held at its midpoint
--------------------------------

In the two-oscillator bench the reset pulse latch sat at its unstable midpoint for 500 µs under the gear method with 200 ns steps, so rst rested at 0.3 V and slowed the other ramp. The latch was replaced by a timer node that the comparator empties and one vpt unit refills.

Ramp-node capacitance from the comparator
-----------------------------------------

With sns on the diode side of the comparator, the input device ran in triode at low common mode and Cd reached 64 fF at tt (slope of the period with 0 and 1 pF added). sns was moved to the output side, whose channel follows the tail, and Cd fell to 22 fF.

Oscillator firing before vth rises
----------------------------------

Until vth passes about 0.2 V after power-up the comparator fires continuously, and a bench that enabled the oscillators at 20 µs ran for 640 s. The benches enable the oscillators after vth has settled, as the controller does (1024 clocks after reset).

Convert bench crash
-------------------

The convert bench crashed ngspice in its digital library at the first time point. The pin receiver had 25 analog inputs against 24 digital outputs. The receiver's input list was corrected to one node for each controller input.

Toggle flip-flop lost and gained periods
----------------------------------------

The first output stage was a master-slave toggle flip-flop of transmission gates, so each output edge marked one period. In the whole macro at tt it toggled twice on some resets and not at all on others, and the convert bench never saw its window close. Four versions were tried: clocked from the slow reset pulse, from rst and rst_n, from a local clock pair, and from two non-overlapping phases built from rst and a delayed copy. The last still flipped between clock edges in ngspice, where a latch of minimum devices moved to its unstable midpoint across a long time step right after a comparator event (gear, 20 ns steps; backward Euler and a 5 ns step limit reduced but did not remove it). No bistable stage is now left in the output path. A one-shot gives a pulse of about 5 µs a period (a 0.52 pF node emptied by each reset and refilled by one vpt unit), and the controller counts rising edges. The level shifter passes the pulse at tt with one rising edge each period (own run of the ratio deck at tt, 400 µs, both oscillators).

Comparator gate charge on the ramp
----------------------------------

With sns on the output side of the comparator, the mirror limited the sns device's current, so it sat in triode and the tail followed vth, not sns. Its whole gate capacitance then moved with the ramp and loaded it by 50 to 110 fF, and Tx/Tref at 5 pF read 5.1% low at tt. sns now drives the diode side, the pair is W 14 µm L 1.4 µm (19.6 µm² a device, the same area, 3.1 mV offset sigma from the kit's A_VT) and the nfet load W 32 µm L 0.5 µm, so the sns device leaves triode early. The charge drawn per ramp fell from 29 fC to about 3 fC at tt (own runs of the ratio deck).

Reset switch injection on Cref
------------------------------

One W 24 µm reset switch with a 5 ns gate edge on both capacitors pushed the Cref ramp 13 mV below ground at turn-off. The Cref switch is now W 2 µm, and both switches turn off slowly through weak last pull-downs (L 12 µm on Cref, L 6 µm on cx), so the channel charge drains to ground while the switch still conducts. The start fell to about -1 mV on Cref and -2.3 mV on 5 pF at tt, and Tx/Tref at 5 pF moved from -4.4% to -1.6% (own runs of the ratio deck at tt).

Reset pulse long at ss_cold
---------------------------

After the comparator change the reset pulse grew to 448 ns at ss_cold, mostly the 50 nA recharge of the pulse timer. The timer is refilled by two vpt units (100 nA), and the pulse is 246, 187 and 123 ns at ss_cold, tt and ff_hot, while 30 pF still resets to within 0.01% of vth (comparator deck at each corner).

Power bench gave no figure
--------------------------

The power deck took its averaging window from two earlier ``.meas`` results inside the netlist, which ngspice cannot substitute there, so every run stopped with a fatal error and the row had no value. The window and the averages are now measured in the control section. The deck also adds the level shifters' current from vaon, because they belong to the macro and not to the controller.

Routing violations not read
---------------------------

flow/run.sh looked for a number at the end of the line ``Number of violations = 0.``, which ends in a period, so the clean-clone run found no count. The script now takes the number after the equals sign of the last such line, and the count of entries in the final DRC report where that is larger.

Sign-off run over 40 minutes
----------------------------

The sign-off starts benches in the order of the specification's rows, so the 2, 5 and 30 pF fit, a bench of its own in the project's configuration, started last and ran up to 31 minutes at ss_cold, against the 30-minute limit on one run. Three converters shared one transient, so each time step was taken by all three. The fit now lives in the ratio bench, which starts first, and the 2 and 5 pF pairs are switched off at 1.5 ms, after their last measured reset, so the rest of the 30 pF ramp runs alone, and the fit took 12 to 15 minutes a corner (sign-off run of the working tree). The trim bench times two periods in each phase instead of four, because the periods of a noise-free transient need no averaging.

Figures that moved with the time step
-------------------------------------

A deck given ``.tran 20n`` with no maximum step is held to 20 ns steps over the whole run, which made the trim bench take nearly 8 minutes a sample. Decks that set a 250 ns maximum ran fast but moved small figures: at tt the 30 pF start voltage read -0.030% of vth at 250 ns, -0.012% at 100 ns, +0.0027% at 20 ns and +0.0085% at 10 ns, and one trim sample's residual moved by 0.06%. The trim and pair benches now take at most 100 ns, at which the trim sample reads the same as at 20 ns. The supply bench keeps 20 ns, because its 1.8 V ratio still moved by 0.1% between 20 and 100 ns (the shift read +0.35% at 20 ns and +0.32% at 10 ns). The comparator bench, whose reset residual sits near 40 µV, takes 20 ns. The three-converter ratio bench keeps 250 ns, at which its 5 pF error lies within 0.05% of the former single-converter deck's 20 ns run at each corner (sign-off runs of both decks). The other figures come from own runs through ``signoff sim``.

Trim steps spread by half an LSB at mid-scale
---------------------------------------------

The first trim array added binary groups of 1, 2, 4, 8 and 16 mirror units, so the step from code 15 to 16 took 16 units against 15 others. The trim sweep (``make trim-sweep``, run on the first cut's binary array, ss_cold, 30 seeds) gave that step a sigma of 0.50 LSB, and one seed stepped by only 0.06 LSB. One W 0.56 L 10 unit spreads about 10% in the kit's mismatch model at ss, 0 C (17% by the hand figure from A_VT), and a binary step adds up 31 of them. The array was then thermometer-coded: a row and column decoder supplied from vdd turned on units 0 to code−1, so every step switched one unit and the trim was monotonic whatever the mismatch. Its sweep gave a step sigma of 0.076 LSB from 15 to 16 and 0.114 LSB at most (25 to 26), a worst step of 1.37 LSB, and a residual at the best code of −0.31% to +0.28%, all 30 seeds in range (``make trim-sweep`` on the thermometer array with the mirrors as separate units). Its 31 units and switches and the decoder made about 190 devices an array, each of which the extracted core evaluates on its own (Extracted core too slow for the converter benches). The array is binary again, now with one large device a bit (Binary trim of five devices).

Leak of 31 off switches
-----------------------

With one W 0.5 L 0.35 switch for each unit, the crossing bench read 11.4 pA of trim current at code 0 at ff_hot against the 12.5 pA row, where the five binary switches had read 0.92 pA (signoff sim of the crossing bench at ff_hot). Narrow short switches leak more for their width. The switches are now L 0.5, which reads 2.6 pA. The on drop stays 5 to 7 mV at ss_cold, and the step of bit 0 reads 0.9997 units there. The binary array of five devices keeps L 0.5 with W 0.5 to 8 µm and reads 1.24 pA (signoff sim of the crossing bench at ff_hot, schematic).

Start-up row blind to a dead bias
---------------------------------

The start-up bench took the settle time against whatever current the loop ended at, so a bias without its start-up pull-down, resting at 1.25 pA at ss_cold, read 0.06 µs and passed. The bench now runs the whole analog macro with its oscillators off, so the bias carries every gate on vpb, vpt and vnb, and a final current outside 10 to 40 nA counts as never settled (the whole 1500 µs run). The planted fault dead_bias removes the pull-down and reads 1500 µs at ss_cold (signoff sim of the startup bench on a patched copy). On the clean tree the settle time is 92.0, 103.1 and 72.1 µs at tt, ss_cold and ff_hot, against 65.0, 73.5 and 48.7 µs with the former single test mirror, and the pull-down carries 0.08, 0.007 and 1.8 pA once the loop runs (signoff sim at each corner).

Gate vias missing from the core's GDS
-------------------------------------

The first LVS of the drawn core found every gate reached through a lane via open (the ports vpt, vth and vcas lacked their gates). Magic held the via1, but a gate row at W/2 + 0.2975 µm put its centre off the 5 nm grid, the two edges rounded apart to 0.255 µm, and a via1 under 0.26 µm writes no cut to GDS. Cut centres are now snapped before the edges are drawn. A second fault of the same kind came from Tcl's integer division: W/2 of the 7 µm input-pair fingers gave 3 µm, which put their gate vias 0.5 µm below the contact row. Every half width is now taken with 2.0.

Wiring on the ramp nodes of the first floorplan
-----------------------------------------------

With every trunk at the left edge of the core, the first extraction put 159 fF on cref, 125 fF on chg_a and 146 fF on sns_a, against the estimated 8 fF and 1.5 fF, and the reference period at tt grew from 45.6 µs on the schematic to 53.2 µs (core bench). Trunks now stand near the middle of their nets, the swap matrix is mirrored about Cref, and Cref sits under the two comparators. The extraction then read 112.5 fF on cref, 25.2 fF on cx, 48.1 fF on chg_a, 37.9 fF on sns_a, 26.5 fF on chg_b and 31.4 fF on sns_b. Of the cref figure, 86.9 fF is Magic's fourth-to-third-metal overlap inside the kit's own cap_mim_m3_1, which a lone 31.5 µm capacitor from the generator also shows, so the wiring proper is near 26 fF.

Period of B against A on the drawn core
---------------------------------------

With the lines of A 28 fF heavier than those of B, the core bench read B's period 0.66% short of A's at tt on the extracted core, against +0.24% on the schematic and the 0.31% limit. The transmission gates of A and B stood in the same order in both halves of the swap matrix, so A's lay farther from Cref on both sides, and the trunks were pushed one way from the left. The halves now trade the places of A's and B's gates, and the trunks spread out both ways from the centre, which gives 32.8 fF on chg_a against 32.7 fF on chg_b and 32.0 fF on sns_a against 33.5 fF on sns_b. B's period then read 1.26% above A's at tt, 0.87% at ss_cold and 0.84% at ff_hot (sign-off run of signoff/cdc_core.toml, against +0.03% on the schematic at tt), so another asymmetry of about 1% remains. The timer, pulse, decision, mirror and feed nets of the two oscillators differ by 2.5 fF at most, and the row stands in ``signoff/pending`` until the cause is found.

Generator cells alone fail Magic's full DRC
-------------------------------------------

Checked alone, the generator's transistors show a first-metal area fault on their unused bottom gate contacts and the array unit shows nwell and latch-up tap faults. In the core every gate row is strapped at top and bottom, which also gives the small contacts their area, and the unit array has its own n-tap ring, so both decks report no error on the core.

Reset paths unlike on the two capacitors
----------------------------------------

The cx reset switch was W 24 µm released through an L 6 µm pull-down and the cref switch W 2 µm through L 12 µm. The cx switch left 30 pF at -0.60 mV (tt) and -0.94 mV (ff_hot) after reset, about 18 to 28 fC, which delays every period of the oscillator on cx and which calibration, run on cref alone, cannot see. The ratio bench read +2.03% at 2 pF, -0.67% at 5 pF and -2.28% at 30 pF at ss_cold (own run of the first cut). Both nets now carry the same path. A wide nfet_01v8 of W 20 µm, enough to take 30 pF to 0.01% of vth in about 90 ns at ss_cold, opens first, and a hold switch (nfet_01v8_lvt W 1 µm) keeps the node at ground while the wide switch's channel charge drains through it. The hold opens 50 to 80 ns later at every corner, because the delay node that releases it is charged by two vpt units (100 nA) and not by a long-channel device, whose delay grew from 15 ns at ff_hot to 110 ns at ss_cold. With the reset lines driven by ideal edges, 2 pF keeps 0.7 fC (ss_cold), 1.0 fC (tt) and 1.2 fC (ff_hot), against 1.5, 2.2 and 3.5 fC for the former cref switch (own runs of the swap block alone).

Fixed delay no longer offset by the cx switch
---------------------------------------------

With both paths alike but the reset pulse unchanged, 5 pF read -1.63% and 30 pF -2.71% at ss_cold (own run of the ratio deck, former ideal ratio). The cx switch's extra charge had masked the fixed delay, which at ss_cold was a 246 ns reset pulse, about 280 ns of comparator delay and the release, together about 20 fF of equivalent capacitance at the 14 nA of that corner. The pulse was set by the 15 fF timer capacitor refilled by 100 nA, while the W 20 µm switch needs less than half of it. The timer capacitor was removed, and the timer node's own gate load sets the pulse at 113 ns (ss_cold), 79 ns (tt) and 71 ns (ff_hot), within which 30 pF still reaches 0.01% of vth (comparator bench at each corner). Against the probed net capacitances the ratio bench now reads -0.05%, -1.05% and -1.53% at 2, 5 and 30 pF at tt, +0.18%, -0.92% and -1.73% at ss_cold, and -0.24%, -1.29% and -1.81% at ff_hot (signoff sim of the schematic). At 100 ns steps in place of 250 ns the ss_cold figures move by 0.04% at most (own run).

Smaller comparator stages tried for the node capacitance
--------------------------------------------------------

A decision device of W 2 µm L 0.35 µm in place of W 8 µm L 0.5 µm moved the detector's trip above the comparator's balance, and the delay at ss_cold rose from 277 ns to 588 ns (1.2% of Tref, against the 0.8% row). An input pair of W 7 µm L 2.8 µm at the same area raised the charge that the sense line takes, and 30 pF read -2.27% at ss_cold. A pair of W 10 µm L 1.4 µm took 6.6 fF less on the sense line but moved 30 pF only from -1.69% to -1.65% at ss_cold, with an offset sigma of 3.7 mV in place of 3.1 mV (own runs of the ratio and comparator decks). The comparator keeps its sizes. At ss_cold the pair's common source rises to within 80 mV of vdd near the trip, so the tail leaves saturation and the sense device's gate charge is no longer carried by its source.

Comparator wells on followers
-----------------------------

At 0.9 V the node capacitance missed at ss_cold (14.79 fF against 12 fF) and read 23.24 fF at ff, 0.9 V, 70 C (ff_low_supply), while 30 pF read -2.57% there (signoff sim of ratio_30p, schematic). With the sense device's gate driven from a copy of sns in an own run of the same deck, so that the comparator draws no charge from the ramp, the node read 6.52 fF at ss_cold and 8.09 fF at ff_low_supply. The charge path, the swap gates and the lines therefore leave the comparator 5.5 fF and 3.9 fF. An own deck of the comparator alone, with the bias and threshold blocks and a ramp of the 30 pF slope on sns, drew 8.2 fF and 15.1 fF between 20% and 80% of vth at the same corners, within 0.1 fF of the difference.

In weak inversion the sense device's gate charge depends on its gate-to-well voltage alone. With the well on the common source that voltage is the device's Vsg, and three things move it during the ramp:

* the pair steers the tail current as sns nears vth. The kit's lvt pfet has a gm/Id of only 18 to 25 per volt at 0 C, so at 0.9 V the steering begins near 80% of vth;
* the tail current falls as the common source rises. 24 fingers of W 1 µm L 1 µm carried 14% more at 0.3 V of Vsd than at 0.15 V at ss_cold, and at the trip the tail sat at 61 mV against a Vdsat of 53 mV and carried 0.51 µA in place of 0.79 µA at the start of the ramp (own deck);
* at ff and 70 C the sense device runs in triode at the bottom of the ramp, because its source sits only Vsg above sns while its drain sits at the load's diode voltage.

A wider pair lowers Vsg, which gives the tail its headroom at ss_cold but widens the triode region at ff. With an ideal tail and the pair's drains held at 50 mV, a pair of 19.6 µm² still drew 4.9 fF at ss_cold and 6.3 to 7.2 fF at ff_low_supply for every W/L from 10 to 60 (own deck). At the same gate area no sizing of the five-transistor comparator leaves the margin that ss_cold needs, and none meets ff_low_supply. Three attempts are recorded below, each at 19.6 µm² a pair device.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Node (fF) at tt, ss_cold, ff_hot, ff_low_supply
     - 30 pF (%) at the same corners
   * - pair W 54 µm L 0.36 µm nf 6 (W/L 150), tail and loads unchanged
     - 25.2, 16.6, 33.9, 59.6 for the comparator alone (own deck); the sense device runs in triode over most of the ramp at every corner, and at L 0.36 µm its Vsg moves with its Vsd
     - not run
   * - pair W 20 µm L 1 µm nf 3 (W/L 20), tail 48 fingers of W 2 µm L 2 µm, loads W 128 µm L 0.35 µm nf 16
     - 11.37, 13.39, 11.03, 19.73
     - -1.73, -1.84, -1.82, -2.88; the wider loads slowed the comparator, so the fixed time grew
   * - pair and tail as the second, loads unchanged, each pair device's well on a source follower of its own gate (W 4.4 µm L 4.4 µm at 50 nA)
     - 9.36, 10.87, 10.39, 17.49
     - -1.49, -1.56, -1.70, -2.65

Figures of the second and third attempts are from signoff sim of ratio_30p on the schematic, at tt, ss_cold and ff_hot through signoff/alswap.toml and at ff_low_supply through benches/crossings.toml. The comparator takes the third form with a wider pair and a faster follower. Each pair device has its own n-well, driven by a pfet_01v8_lvt source follower of its gate (MF1 on vth, MF2 on sns, W 6.2 µm L 3.1 µm, well on its source, drain on vss), biased by four fingers of the tail's geometry (MFT1, MFT2, 100 nA). The gate-to-well voltage of the sense device then stays at the follower's Vsg, which carries a constant current, so the pair can steer, the tail can sag and the sense device can enter triode without moving the gate's charge. The pair acts through the well as well as the gate, and steers over Ut in place of n·Ut. The followers' mismatch enters the offset reduced by 1 - 1/n and the pair's by 1/n. Over 16 mismatch seeds of the own deck the firing level spread 3.0 mV (tt) and 3.1 mV (ss_cold) about its mean, against 4.6 mV for the former comparator with its loads and detector.

The pair is W 28 µm L 0.7 µm in four 7 µm fingers (W/L 40). Its lower Vsg leaves the tail, 48 fingers of W 2 µm L 2 µm on vpt, 122.8 mV of Vsd at the trip at ss_cold against a Vdsat of 43.4 mV, and 566.3 mV against 59.6 mV at ff_low_supply, where it carries 0.707 µA and 1.179 µA (own runs of the comparator bench's deck with the tail's operating point saved, at ss_cold and ff_low_supply). Between mid-ramp and the trip the tail current falls by 8% at ss_cold. Each tail finger carries the current of a vpt unit within 4.7% at tt, ss_cold, ff_hot and ff_low_supply (own deck). The followers first took two fingers (50 nA). Their well node, about 0.2 pF with the pair device's gate-to-well capacitance, was then still settling after the reset and pulled the 30 pF net through the hold switch, and the reset residual read -0.213% at ff_hot against -0.196% (comparator bench). At 100 nA it reads -0.195%. The followers add 0.2 µA to the tail's current, and the comparator bench's supply current around the crossing reads 2.48 µA at tt against 2.31 µA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_low_supply
   * - node_capacitance (fF), before and after
     - 11.93, 9.66
     - 14.79, 11.35
     - 11.97, 11.21
     - 23.24, 19.87
   * - ratio_30p (%)
     - -1.46, -1.32
     - -1.62, -1.33
     - -1.72, -1.64
     - -2.57, -2.50
   * - ratio_5p (%)
     - -0.95, -0.84
     - -0.86, -0.70
     -
     -
   * - comparator_delay (% of Tref)
     - 0.206, 0.093
     - 0.588, 0.112
     - 0.178, 0.143
     - 0.231, -0.143
   * - reset_residual (% of vth)
     - -0.172, -0.173
     - -0.127, -0.131
     - -0.196, -0.195
     - -0.131, -0.085
   * - vth_kick (mV)
     - 0.087, 0.032
     -
     -
     -

The figures after the change are from signoff sim of the ratio_30p, ratio, comparator and pair benches on the schematic, on the comparator's own tree before it was joined with the compact core's mirror, trim and cascode (ff_low_supply through benches/crossings.toml). Those before it are from the sign-off run of .ci/run for node_capacitance, ratio_30p, ratio_5p and vth_kick, and from signoff sim of the comparator bench and of ratio_30p at ff_low_supply for the rest. The reset residual moved by 0.004% of vth at ss_cold and 0.002% at tt, about 12 µV and 6 µV on 30 pF, whose cause was not found. Part of the fall of the comparator delay is the detector firing about 1.3 mV before the pair's balance at ss_cold and 2.2 mV before it at ff_low_supply (own deck), so the delay reads negative at ff_low_supply. That lowers the firing level of both oscillators alike and cancels in the ratio. ff_low_supply still misses node_capacitance and ratio_30p (Corners beyond the sign-off's).

On the joined tree, with the compact core's mirror, trim and L 3 µm cascode, the schematic reads node_capacitance 7.54, 9.18 and 8.32 fF, ratio_30p -1.24%, -1.28% and -1.49%, ratio_5p -0.79%, -0.63% and -1.04% and comparator_delay 0.099%, 0.094% and 0.138% at tt, ss_cold and ff_hot (signoff sim of each bench at each corner, schematic core). At ff_low_supply the node reads 17.08 fF and 30 pF -2.33% (signoff sim of ratio_30p through benches/crossings.toml, schematic core), both still outside their rows, and the model's cross_supply_hot reads -1.92% to -2.46% over its 10 samples at ff_hot, inside 2.5% (signoff sim of the model bench at ff_hot, schematic core), and -2.01% to -2.37% in the sign-off run of .ci/run after the model bench's supply ramps were written point by point.

Ideal ratio without the switches on the capacitor nets
------------------------------------------------------

The benches took Cx as the sensor plus 25 fF of wire and Cref as the MIM capacitor plus 8 fF, so the junctions and overlaps of the reset and transmission gates on both nets, 17.7 fF each at tt, counted as oscillator error. Every bench that divides by Cx/Cref now measures both nets in the netlist it simulates. Each net is forced along 95% of vth with the oscillator's charge and sense lines moved with it, and the charge taken over the swing gives the capacitance. The same figure holds for an extracted core, because only nets are named and no device is probed. Summing the forcing source's current over the time steps read a pure 30 pF as 30.064 pF at 100 ns steps, because of the ramp's corners, so the charge is integrated on a 1 pF node by the solver, which reads it to 4 ppm.

Node capacitance fit through the ramp's ends
--------------------------------------------

The ratio bench fitted the node capacitance from ramp times whose ends were extrapolated with the slopes between 5% and 20% and between 80% and 95% of vth. It read 39.6 fF at ss_cold, while the errors at 2, 5 and 30 pF of the same run put all fixed time and node capacitance together at 41 fF, so the split could not be right. The comparator's pull on the ramp in its last 20% bent the late slope. The fit now takes the rise time per volt between 20% and 80% of vth, which is (C + Cd)/I, against the probed net capacitances. The reset's charge and the comparator's pull near vth act as fixed time and stay in td.

Reset residual sampled before the switch opened
-----------------------------------------------

The comparator bench read v(cx) when rst fell, about 200 ns before the former cx switch's gate was low, and reported +0.0027% of vth at tt while the start was -0.153%. The figure is now the lowest level of the 30 pF net within 1 µs of the fall of rst, which lies after both switches have opened. On the former cx switch it reads -0.153% at tt. On the new path it reads -0.16% at tt, -0.13% at ss_cold and -0.20% at ff_hot (comparator bench). That is the dip left by the wide switch's charge on 30 pF, about 19 fC at tt, which the hold switch drains to about -0.33 mV (-0.08%) before the ramp starts, so the row is still missed.

Tail current print on the extracted core
----------------------------------------

The comparator bench printed the tail current through a device probe, which the extracted core would not have, and the run would have been void. It now prints the macro's supply current around the crossing, 2.29 µA at tt (of which the two tails carried about 1.8 µA in the former print), 1.54 µA at ss_cold and 6.83 µA at ff_hot. No bench prints the tail current itself any more.

Co-simulated controller on a second run
---------------------------------------

A probe run after the conversion, in the same deck after ``reset``, made the controller's d_cosim instance report 24/0 inputs and 26/0 outputs, and the run was void (convert bench at tt). A short deck that ran the controller twice read trim bit 4 high in the first run and low in the second. The convert bench therefore probes the capacitor nets inside the conversion's own run, from 340 µs to 406 µs, while the controller still waits after reset. The probe holds the route through sources that carry no current outside that window.

Control vectors named like nodes
--------------------------------

A ratio deck that stored the probed capacitance as ``let cx2 = ...`` replaced the node vector of cx2, so every later measure on v(cx2) failed and the run was void. Control vectors in the benches now take names that no node has (net_cx2, c_cx).

Core bench timed the bias recovering from an enable
---------------------------------------------------

On the first drawing, the core's own row read B's period 1.26% above A's at tt, while the schematic read +0.03% (signoff run of signoff/cdc_core.toml). Two separate copies of the extracted core, one running A alone and one B alone from the same bias, read 0.007% apart in steady state, and the first whole period after an enable read 5.5% short, the second 2.3% short (own transient of the extracted netlist at tt). An enable swings the oscillator's mirror output from near vdd to about 0.6 V. The extracted isum net carries about 450 fF with the trim node beside it and couples to vpb by about 54 fF plus the mirrors' gate-drain overlap, so the swing kicks vpb by a few millivolts, and vpb, with some 23 pF of gates on a diode of about 0.55 µS, recovers with a time constant near 40 µs. The bench timed the first period of each 140 µs turn. It now waits 250 µs after every route change before it times a period, as the controller waits 1024 clocks, and read -0.30% at tt on the same drawing. The conversion route enables both oscillators together, so the kick is common to the pair there.

The kick was then removed at its cause. A disabled oscillator now passes its mirror current through a park switch (MPARK, the size of MS) and a copy of the cascode (MDUMP) to ground, so isum stays at its running level. With both devices added to the same extracted netlist, the first period after an enable read 0.037% from the steady one, and the second 0.001% (own transient at tt). A disabled oscillator now draws its 20 nA, 36 nW at 1.8 V.

Calibration at one supply, read at the other
--------------------------------------------

Over six mismatch seeds at ss, 0 C, the pair's period ratio at code 16 moved by -1.47% to +1.62% between 0.9 V and 1.8 V (trim bench at ss_cold with the supply set to 0.9 and 1.8 V, schematic of the first cut). The shift is about half of each seed's untrimmed offset at 0.9 V, which is the part that the comparator offsets give through VDD/3. A code found at one supply is therefore off by up to 1.6% at the other, which the 2.5% accuracy cannot absorb at 30 pF. The cure is the chopped read of the controller, not built yet (``chopped_read`` in signoff/pending).

Ratio bench over its run limit on the extracted core
----------------------------------------------------

The ratio bench ran the 2, 5 and 30 pF converters in one transient. On the first drawing of the core it had not finished after the 30 minutes that the sign-off allows a run (own signoff sim at tt), against 13 to 15 minutes on the schematic. Every reset of any of the three converters forced short time steps on all three. The bench is now three decks, ratio (5 pF), ratio_2p and ratio_30p, one converter each, and the three took 2.2 minutes together on the schematic at tt (three processes, 5.9 minutes of processor time). The node capacitance no longer comes from a straight line through three converters: after its two 30 pF periods, oscillator B is moved to Cref with one clock of the route off, and the rise of the same oscillator on both nets gives (C + Cd)/I twice, so Cd = (rise on Cref · Cx - rise on Cx · Cref)/(rise on Cx - rise on Cref). It read 11.0 fF at tt on the schematic, where the three-converter line read 13.9 fF.

Corners beyond the sign-off's
-----------------------------

The shortest benches of each block were run once on the schematic at four crossings that the specification's ranges allow (``make crossings``, benches/crossings.toml): ss at 1.8 V and 0 C (ss_high_supply), ff at 0.9 V and 70 C (ff_low_supply), ss transistors with res and cap low at 0.9 V and 0 C (ss_passives_low), and ff transistors with res and cap high at 1.8 V and 70 C (ff_passives_high). The trim bits driven from 1.6 V with vdd at 1.8 V, ff, 70 C are the crossing bench itself, at ff_hot in the sign-off. The figures below are from signoff sim of the startup, comparator and convert benches at the four crossings on the present circuit, with the comparator bench's stretched window and the convert deck's 250 ns maximum step.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_high_supply
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - startup: settle (µs), final bias (nA)
     - 98.6, 14.7
     - 68.9, 23.7
     - 77.4, 20.0
     - 81.1, 18.0
   * - comparator: delay (% of Tref), 30 pF start (% of vth)
     - 0.106, -0.199
     - 0.231, -0.131
     - 0.941, -0.118
     - 0.077, -0.204
   * - convert: code minus 16 Cx/Cref (counts)
     - -0.44
     - -0.86
     - -0.83
     - -0.46
   * - trim, 2 samples: residual at the best code (%)
     - -0.285, +0.208
     - -0.193, +0.242
     - -0.171, -0.063
     - -0.265, -0.042

A second look at ff, 0.9 V, 70 C came from the model, whose chopped cross-supply read at ff_hot missed 2.5%. The ratio deck at 30 pF, run at ff_low_supply, reads -2.572% against Cx/Cref and a ramp-node capacitance of 23.24 fF (signoff sim of ratio_30p at ff_low_supply, schematic), against the project's 2.0% and the specification's 12 fF. The cause is the one of node_capacitance at ss_cold: at 0.9 V the comparator pair's common source nears vdd at the trip, so the sense device's gate charge lands on the ramp, and at 70 C on fast devices it is larger still. It was listed in signoff/pending (crossing_runs and cross_supply_hot). With the comparator's wells on followers the same deck reads -2.33% and 17.08 fF (signoff sim of ratio_30p at ff_low_supply, schematic core, present tree), still outside both rows and listed under crossing_runs, and the model's cross_supply_hot is met (Comparator wells on followers).

The trim figures come from signoff sim of the trim bench at the four crossings with 2 mismatch samples each, every run in range. The bias starts and every conversion lies within ±1 count. One case misses: at ss_passives_low the comparator delay reads 0.941% of Tref against the 0.8% that the specification sets at 0.9 V, slow, 0 C. Low poly resistance raises the bias current, so Tref falls to 27.6 µs while the delay stays near 260 ns. With the comparator's wells on followers the delay reads 73 ns, 0.257% of Tref (signoff sim of the comparator bench at ss_passives_low, schematic core, present tree), and the case is met. The startup, convert and trim benches were not rerun at the crossings on the present comparator. The 30 pF start misses the reset_residual row at every crossing, as it does at the sign-off corners.

Device bypass in the solver
---------------------------

The clocked convert bench takes about 53 time points a microsecond, nearly all of them at the edges of the 1 MHz clock, which it feeds through a real source impedance, so its time goes into device evaluations while the oscillators hardly move. With ngspice's device bypass and the KLU solver the first 0.2 ms at ss and 1.8 V ran in 45 s against 74 s. Bypass moved the 30 pF ratio from -1.45% to -2.64% and the fitted node capacitance from 11.0 to 13.2 fF at tt (ratio benches on the schematic), because it skips the devices of a slow ramp whose voltages change by less than its tolerance between steps. The sign-off takes KLU alone, which moved every ratio figure by 0.04% or less and ran the three ratio decks in 1.7 minutes against 2.2.

Switches drawn for empty places
-------------------------------

The first LVS of the core redrawn to the thermometer trim found 291 pfet_01v8 in the layout against 290 in the schematic, the extra one in its own well with no net of the schematic (sign-off LVS). The column procedure paired a column's trim units with the two switch places in one loop over both lists, and Tcl's foreach runs to the longer list, so every column with fewer than two trim units drew switches with empty names, which LVS merged into one device. The places are now cut to the number of the column's trim units.

Third-metal area at the trim switch gates
-----------------------------------------

The same drawing failed DRC with 62 m3.6 errors in the KLayout deck and 246 met3.6 errors in Magic's rules, all in the array's channel. Each switch's gate line climbs a trunk placed exactly on its stub, so its track was a 0.4 µm square, 0.16 µm² against the 0.24 µm² minimum. Every track is now at least 0.4 µm long.

vpb beside one mirror output
----------------------------

In the first extraction of the redrawn core, isum_a coupled 83.6 fF to vpb and isum_b 48.6 fF, and the two outputs 101 fF to each other. In the array's channel the vpb track lay beside isum_a's, and both outputs' tracks beside each other, over the array's full 420 µm. vpb now leaves the columns over the top of the array on a third-metal strap and has no track in the channel, and vdd runs between the two outputs. The extraction then gives 58.6 and 57.5 fF to vpb and 44.9 fF between the outputs. Most of what remains lies inside the columns, where every drain line crosses the gate contacts of every unit in its column.

Unit without its second gate contact
------------------------------------

Dropping the unused gate contact row of the array unit was tried to cut the drain lines' crossings of vpb. With botc 0 the kit's generator removes the row on the side where the drawing places its gate vias, and DRC found 700 m1.2 errors (KLayout) and 4,968 met1.2 errors (Magic). With topc 0 the unit's diffusion moves, and LVS lost 64 vpb gates. The unit keeps both rows.

Reset lines beside vpt
----------------------

With every line of A and B mirrored and the ramp nets matched to 0.2 fF (chg 23.6 against 23.8 fF, sns 37.9 against 38.0 fF, 1.31 and 1.69 fF from each to cref on both sides), the core bench still read B's period 0.159% below A's at tt, with A's period drifting 0.152% between its two turns, against -0.026% and 0.021% on the schematic (signoff sim of the core bench). A deck with two copies of the extracted core, one running A alone on Cref and the other B alone, read B 0.181% fast in steady state, so the difference lay in the drawing and not in the bench's waits. rst_a coupled 16.8 fF to vpt and rst_b 11.7 fF. In the reset row both reset lines run the row's length to reach both reset paths, so they cannot take mirrored tracks, and one of them ran beside vpt. Every reset pulse kicks vpt, which sets the pulse timers' refill and the hold delay of the reset paths. The bias lines vpt, vth and vcas now run farthest from the row in every channel, between vdd and vss, with their trunks in mirrored pairs. The reset lines then couple 0.61 and 0.62 fF to vpt, and the two copies read B 0.009% fast. The sign-off run of signoff/cdc_core.toml gives -0.011% at tt, -0.165% at ss_cold and +0.037% at ff_hot, against -0.026% and -0.067% on the schematic at tt and ss_cold (signoff sim).

Probe of a milliohm on the extracted core
-----------------------------------------

The ratio decks forced the capacitor nets and the charge and sense lines through 1 mΩ during the probe run. On the schematic this cost nothing, but with the extracted core ngspice took steps near 1 ps from the first nanoseconds of the power-up, and the 30 pF deck had reached 0.17 µs after 300 s (own runs of the deck that the sign-off wrote, at tt, with rusage). The same deck with the probe off, or with 1 Ω or 1 kΩ in place of 1 mΩ, took 41 to 48 points over the first 3 µs, as the schematic does. A conductance of 1000 S beside the femtofarads of the extracted nets leaves the solver's error estimate to round-off. The probe now forces through 1 Ω, which lets 30 pF follow its level within 30 ps; the charge is read 1 µs after the level stops, so the figure does not depend on it.

Fingered devices against separate units
---------------------------------------

On the redrawn core, A's period on Cref read 63.7 µs at ss_cold and 50.6 µs at tt against 48.4 µs on the schematic at ss_cold (core bench, sign-off run of signoff/cdc_core.toml and signoff sim --schematic), while B over A still met its row. The ramp on Cref rose at 4,807 V/s against 6,266 V/s with vpb, vth and vcas equal to 0.1 mV (own transient of both decks at ss_cold), so the extracted mirror gave 23% less current from the same vpb. The bias's diode was one device of 160 fingers (W 89.6 µm, nf 160) and the schematic's mirror one of 144 fingers, but the drawing, like the extraction, has 144 separate units of W 0.56 µm. In the kit's model with ngspice's hsa mode, one unit of a fingered device carries more current than a lone device of the same size: at ss, 0 C and 0.45 V of gate drive, 0.394 nA a finger for nf 144, 0.361 nA for nf 2, and 0.329 nA for a lone unit, the same with mult 144 (own operating points). A mirror ratio between a fingered bias and drawn units was therefore off by 20%. The bias's two mirror devices (MP1, MP2), its start-up sense device (MS2) and the oscillator's mirror (MM) are now separate units written with mult, as the core draws them and as the bias must be drawn, so the schematic and the drawing carry the same ratio. A's period on the extracted core then read 52.4 µs at ss_cold and 50.6 µs at tt, against 47.6 µs and 45.8 µs on the schematic, and B over A +0.033% and +0.047% (sign-off run of signoff/cdc_core.toml, signoff sim --schematic). The 10% that remains is the wiring on Cref, 140 fF of which Magic counts 87 fF inside the MIM capacitor, and on the ramp lines. The mirror and the bias's MP1 and MP2 have since become four large devices each in one geometry (Wide mirror devices against a diode of narrow units); MS2 is still five units of W 0.56 L 10.

Extracted core too slow for the converter benches
--------------------------------------------------

With the extracted core as the cell of the converter benches, the 5 pF, 2 pF and 30 pF ratio decks and the convert deck each ran past 30 minutes at tt (signoff sim), against 1.5 minutes for the 30 pF deck and 11 minutes for the convert deck on the schematic. Over the first 40 µs the 5 pF deck took 2,352 time points and 39.7 s on the extracted core against 1,147 points and 8.3 s on the schematic, with 2.6 ms against 1.1 ms a Newton iteration; with its net probe on, 33 iterations a point (own runs with rusage). Three changes were tried: the KLU solver, A's trim pinned without its decoder (146 devices fewer), and the probe's forcing resistance raised from 1 mΩ to 1 Ω, which removed the picosecond steps but not the rest. The alswap configuration therefore still simulates the schematic core, and the drawn core is judged in signoff/cdc_core.toml on its own row; the pending list carries the extracted runs under extracted_core. Run to their end by ``make -f tb/extracted.mk extracted``, the ratio decks took 72 to 117 minutes each on one core beside other runs, and their figures are in the next note (Charge and sense lines add to the ramp node on the drawn core). On the drawing with the swap gates at the comparators (same note) the same target ran each ratio deck in 9 to 29 minutes and the convert deck in 54 minutes at tt, beside ten other runs on eight cores, while the 5 pF deck on the former drawing, run beside them at tt, had not ended its 404 µs probe run after 36 minutes. The cause of the former drawing's slowness was not examined further. The supply deck on the present drawing ran its two transients at 0.9 V in 60 minutes and then did not end its net probe at 1.8 V in 54 minutes, where the 30 pF deck at ff_hot, also at 1.8 V, took 3 minutes for its probe, and it was stopped; supply_ratio has no figure on the extracted core. At 54 minutes a convert deck and about 9 minutes a trim sample (30 samples in 66 minutes on four cores), the converter benches on the extracted core would still take the sign-off run far past its length, so the alswap configuration keeps the schematic core and the make target records the extracted figures.

Charge and sense lines add to the ramp node on the drawn core
-------------------------------------------------------------

The ratio decks were run to their end on the extracted core (``make -f tb/extracted.mk extracted``, one core a run, 72 to 117 minutes each beside other runs). At tt they read 5 pF at -2.58%, 2 pF at +0.48% and 30 pF at -4.76% against Cx/Cref, where the schematic core reads -0.95%, -0.01% and -1.46% (sign-off run of .ci/run), and B's ramp-node capacitance from its rise on 30 pF and on Cref is 81.3 fF against 11.9 fF on the schematic. At ss_cold and ff_hot 5 pF reads -2.91% and -3.36%, 2 pF +0.95% and -0.38%, 30 pF -5.07% and -5.21%, and the node 79.7 fF and 84.8 fF (doc/results/extracted.txt).

The probe that measures Cx and Cref moves the charge and sense lines with the capacitor, so the lines' own wiring counts with the oscillator and not with the capacitor. On the drawn core each line runs from its oscillator's row down past Cref to its switches in the swap row: sns_b carries 38.1 fF and chg_b 24.8 fF, of which only 6.2 fF and 5.9 fF couple to cx (the extracted netlist of the 30 pF run, summed per net). The other 51 fF, together with the switches' junctions, add to each oscillator's node. With Cref at 2.15 pF, a node capacitance Cd of 80 fF on both oscillators reads (Cx + Cd)/(Cref + Cd) in place of Cx/Cref, -3.4% at 30 pF, -2.1% at 5 pF and +0.2% at 2 pF, and the delay adds the rest.

Wire on the capacitor side of a swap switch belongs to Cx or Cref and counts in the ideal ratio, so the cure is in the floor plan. Each oscillator's four swap gates now stand in its own row between its comparator and its charge path (layout/cdc_core.tcl, procedure oscillator), like devices together; the selects and the reset gating stay around Cref, and the cx and cref nets run across the oscillator row in place of the lines. LVS still matches and DRC is clean, and the core grew from 79,771 to 82,481 µm² (signoff run of signoff/cdc_core.toml). The lines carry 19.4 fF (sns_b) and 13.1 fF (chg_b), of which 1.9 and 2.1 fF couple to cx and cref (layout/wiring.py over the extracted core). With ``make -f tb/extracted.mk extracted`` B's node reads 56.2 fF at tt, 56.2 fF at ss_cold and 59.3 fF at ff_hot, 30 pF -3.75%, -4.26% and -4.08%, 5 pF -2.15%, -2.57% and -2.57%, and 2 pF +0.37%, +0.79% and -0.28% (doc/results/extracted.txt). That is about 25 fF and 0.8% to 1.1% at 30 pF better, and still outside every ratio row but 2 pF.

Three own runs of the 30 pF deck at tt, on the netlist that the make target's 30 pF run at tt wrote, with some of the extracted core's wiring capacitors taken out, place the rest. With every wiring capacitor of the core taken out, the node reads 11.86 fF and 30 pF -1.43%, the schematic's figures (11.9 fF, -1.46%), so the devices are drawn as the schematic has them. With only the capacitors on the four lines taken out, the node reads 27.1 fF and 30 pF -2.61%; with those and the capacitors on both comparators' tails, 27.1 fF and -2.52%. The lines' wiring therefore gives 29 fF of the node, and about 15 fF comes from wiring elsewhere that has not been found. The ratio rows on the extracted core and node_capacitance stay in signoff/pending with these figures.

Core row at ss_cold on the redrawn core
---------------------------------------

With the swap gates moved into the oscillator rows, the sign-off run of signoff/cdc_core.toml gave the core bench no figure at ss_cold: the plain first Newton attempt of the operating point raised 2.8e210 to a power, ngspice printed "out of range for ^", and the run gave no value, though gmin stepping then found the point. The core configuration now takes ngspice's noopiter option, as the converter decks do (Operating point error after the unit change). The row then read +0.276% at ss_cold against its 0.31%, with A's period drifting -0.47% between its two turns, and +0.102% at tt and +0.035% at ff_hot (signoff run of signoff/cdc_core.toml, SIGNOFF PASS). The former drawing with the same option read +0.027% at ss_cold with a drift of -0.21% (own signoff sim at ss_cold). The same deck with its first turn 1.6 ms after power-up in place of 0.6 ms read +0.032% at ss_cold with a drift of 0.002% (own run of the deck that the sign-off wrote), so most of the +0.276% is a slow settling after power-up that the bench's straight line through A's two turns does not remove, and not a difference between A and B. Why the redrawn core settles slower at ss_cold was not examined. The bench is unchanged, and the row is met with 0.034% to spare at ss_cold.

Operating point error after the unit change
-------------------------------------------

With the bias's mirrors written as separate units, the convert deck at tt finished its conversion (count 40 against an ideal 39.72), but the run was void: the first plain Newton attempt of the operating point tried 5.9e256 inside the body source of one of the bias's res_xhigh_po resistors, ngspice printed an error, and gmin stepping then found the point (signoff sim of the convert bench at tt). With ngspice's noopiter option the operating point goes straight to gmin stepping, and the same deck's operating point gave no error (own run with the sign-off's hsa mode). Every deck of the alswap configuration now takes that option. All decks start with vdd at 0 V, but the option still moved figures at ss_cold and ff_hot: in the sign-off run of .ci/run on a clean clone, ratio_5p read -1.161% at ff_hot against -1.184% in a signoff sim without it, ratio_2p +0.221% at ss_cold against +0.197%, and node_capacitance 11.97 fF at ff_hot against 12.02 fF, while the tt figures agreed to every printed digit. So the two paths do not reach the same starting state at those corners; which state is nearer a real power-up has not been examined. The README's figures come from the sign-off run with the option.

Trim bench sample without a third edge
--------------------------------------

In the sign-off run of .ci/run on a clean clone after the mirror units were written as separate devices, sample 8 of the trim bench at ss_cold timed A and B at code 0, then saw B's second edge at code 16 at 1.4728 ms and no third before that phase ended at 1.6 ms, so the run was void and trim_in_range and trim_residual had no figure. The same sample run again alone (signoff sim of the trim bench at ss_cold, 10 samples) stopped at the same edge, and a hand run of its deck with B's inner nodes saved showed the cause: within 200 ns of that reset, the node between B's mirror switch and its cascode went to -0.68 V and took Cref to -0.47 V, about 0.9 pC that no device in the path can supply, and the ramp then rose at a hundredth of its rate. With reltol 1e-4 in place of ngspice's default 1e-3 the same deck timed every phase (B at code 16 in 50.7 us, at code 31 in 46.4 us), so the stop is an error of the solver and not of the circuit. The trim deck now sets reltol 1e-4, which lengthened that run from 137 s to 212 s.

Comparator bench window at 1.8 V on a slow bias
-----------------------------------------------

The comparator bench ran for a fixed 0.9 ms, which holds the 30 pF ramp at the three sign-off corners, but the ramp's length goes with vth. At ss, 1.8 V, 0 C (ss_high_supply) the first 30 pF period had not ended within the window, so the bench gave no figure. The run now lasts 0.9 ms times vdd over 1 V when vdd is above 1 V. The same crossing then read a comparator delay of 0.106% of the reference period and a 30 pF start of -0.199% of vth (signoff sim of the comparator bench at ss_high_supply, schematic).

Supply symbols that join every copy of the supplies
---------------------------------------------------

The first wired drafts of the leaf schematics took vdd and vss from xschem's vdd.sym and gnd.sym. Those symbols are global labels, so each netlist gained ``.GLOBAL vdd`` and ``.GLOBAL vss``, and the startup bench's fast and slow copies of the macro then shared one vdd and one vss. The bias read 2.7e-17 A at the end of the run and bias_startup missed at ss_cold (1500 µs), and at tt the bias read 65 µA (signoff sim of the startup bench on the draft). Neither netgen nor a device-by-device comparison of the netlists showed it, because both compare devices only. The supplies are now plain net labels, every redrawn netlist is also compared line by line outside its device lines, and the startup bench reads 102.43 µs and 14.511 nA at ss_cold, the same as on the former schematics (signoff sim at ss_cold on both).

Model bench after the redraw
----------------------------

The model bench's noise deck probed the comparator's first stage by its net name, which the wired redraw of cdc_osc replaced by a number, so in the first sign-off run on a clean clone after both landed every model and agree run stopped in ngspice and read_5p, sndr and model_agreement had no figure. The bench now takes the net from the netlist, as the drain of the comparator's input device MI1, and fails when that device is missing. The model and agree benches at tt then gave the same figures as before the redraw (signoff sim at tt, 2 samples, schematic).

Trim bench time
---------------

The trim bench took about 3.3 minutes a sample at ss_cold, so its 30 samples were the largest share of the sign-off's processor time. ngspice's own count (rusage) on one sample's deck gave 73,551 Newton iterations over 22,600 accepted time points at a 100 ns maximum step, 49,724 over 7,001 at 1 µs and 48,731 over 5,777 at 5 µs; 1.1 ms an iteration went into loading the devices. Almost all iterations fall at the resets, which set their own steps, and the 1 ms settle alone took 1,923 iterations at 5 µs. At 1 µs sample 2 read the same eight edges to the six printed digits as at 100 ns, and the same residual (-0.2458%), while 2 µs moved the residual to -0.2088% (own runs of the bench's deck at ss_cold). The bench now takes at most 1 µs, and two samples ran in 2.3 minutes against 3.4 (signoff sim of the trim bench at ss_cold, 2 samples, beside other runs), with the same figures.

Clock during the convert bench's settle
---------------------------------------

The convert bench fed its 1 MHz clock from 0.5 µs, through the analog settle of the first millisecond, while the controller stood idle. The bench takes about 53 time points a microsecond, nearly all at the clock edges (Device bypass in the solver, above). The host now starts the clock 50 µs before the start and releases the reset 40 µs before it. The bench read the same count, 40 against 39.72, in 9.6 minutes at tt (signoff sim of the convert bench at tt, beside other runs), against 11 minutes in earlier sign-off runs.

Clock of the calibration run
----------------------------

The power-up calibration on transistors (make -f tb/calibrate.mk calibrate-tt) fed its clock through a pin of 1k and 20 fF with 5 ns edges, as the convert bench does. One run on one core was stopped unfinished after about 1.5 hours. Its first 2.5 ms took 111,679 accepted time points and 358,404 Newton iterations in 706 s; the same deck with the clock from an XSPICE digital oscillator straight into the controller took 18,197 points and 89,447 iterations in 189 s (own runs at tt, beside a sign-off run). Nothing in the deck couples the clock pin to the analog circuit, so the calibration run now takes the digital clock, and the convert bench keeps the pin with its source impedance and edges. The whole run then took 82 minutes on one core and reached code 16 with busy low 57.98 ms after the release of rst_n, but ngspice printed two errors of the Icarus co-simulation shim, a time reversal at 35.937 ms and at 55.472 ms: the solver stepped back about 70 ns after the controller had been advanced to the later time. A controller that has seen a time twice may have counted an edge twice, so the run is void, its result is not recorded, and calibration_tt stays in signoff/pending. Whether the analog clock avoids the reversals is not known, because no run with it finished.

The shim cannot take back a time it has handed to Icarus. The controller's outputs reached the analog side 1 ns after each clock edge, d_cosim's default delay, and every such change cut the analog step short to land on it. Where the solver then rejected that short step, it stepped back to a time before the one Icarus had already reached. With ``delay=300n`` on the controller's model no output change falls inside a step, because the largest step is 250 ns, and the outputs still reach the pins 300 ns after the clock edge, inside the 500 ns half period, so the controller acts in the same clock cycles. tb/calibrate.mk now fails the run when its logs hold any of the shim's time errors. The next run found code 16 with busy low 57.982 ms after the release of rst_n, no err, and no time error in its logs, in 86 minutes on one core beside other simulations (make -f tb/calibrate.mk calibrate-tt, doc/results/calibration_tt.txt).

Model rows judged at one corner
-------------------------------

The project rows read_2p, read_5p_model and read_30p were written without corners, so the sign-off judged them at tt alone, although the model bench runs at tt, ss_cold and ff_hot for read_5p and prints all three reads there. In the sign-off run of .ci/run the values at the other corners lay within the rows all the same (read_30p -1.33% to -2.04% at ss_cold and -1.40% to -2.18% at ff_hot over 10 samples, read from the bench's logs). The rows now name the three corners, at no added run.

Plots that could not read the model's tables
--------------------------------------------

doc/plots.py read the model's linearity and spectrum tables as plain CSV, while model/records.py opens each table with a comment line that names its source, so ``make plots`` stopped on the committed tables ("has no column corner, cx_pf, error_pct"). The test inputs in tests/cases/plots had no comment line, so the plot tests passed. The script now skips comment lines in both tables, and both test inputs open with a comment line as the real tables do.

Sign-off run past its length on two cores
-----------------------------------------

The sign-off run of .ci/run with the model took 51 minutes on 8 cores and 279 minutes of processor time, so a two-core machine would need about 140 minutes against CI's 120. The largest shares were the trim bench (30 samples) and the planted fault pinned_trim_on_b, which reruns read_5p over the model bench's 30 runs after the other benches, on a third of the cores. The trim bench now takes a 1 µs maximum step (Trim bench time), the convert bench starts its clock after the settle (Clock during the convert bench's settle), and pinned_trim_on_b is planted only at a release. The next sign-off run of .ci/run took 39.1 minutes on 8 cores and 240 minutes of processor time; by the age of each run's files, the trim bench took 84 minutes of it, the model bench 47, the convert bench 36, the comparator bench 15, the pair bench 13 and the supply bench 10, each run slowed by the seven beside it. Aiming a cheaper fault at model_agreement was tried on copies and given up: the model agreed with the ratio deck within 0.3% with the vth decoupling cut to none (the bench stopped: the ramp peaked 20% above the vth it read), the park path removed (+0.108%), the comparator tail at ten times its length (-0.238%) and the tail's gate on vpb (-0.046%) (own signoff sim of the agree bench at tt), because the model is fitted on the same circuit. A sign-off run of .ci/run pinned to two cores with taskset, beside other simulations on the other six, spent 117 minutes on the alswap rows alone and passed 130 minutes in all, so the two-core limit is still missed (signoff/pending, ci_two_cores).

Trim sweep table older than the mirrors
---------------------------------------

doc/results/trim_sweep.csv was written at fe922aa, before the bias and oscillator mirrors were written as separate units (b054991), and the design note and the datasheet kept quoting it for the present schematics. Nothing reran the sweep when the mirrors changed, because it is a make target outside the sign-off. ``make trim-sweep`` was rerun on the present schematics and the table, this note's figures above and the datasheet's run 5 were replaced. The step sigma from 15 to 16 fell from 0.093 to 0.076 LSB and the residual widened from ±0.25% to −0.31% and +0.28%, still within the ±0.5% of trim_residual. Both tables belong to the thermometer array, which the binary array of five devices replaced, and ``make trim-sweep`` was rerun on it (Binary trim of five devices).

Model offset taken at the ramp's peak
-------------------------------------

The error model took each oscillator's trip level as the highest level of its ramp on Cref before the reset. That level holds the rise during the time from the trip to the reset, about k·t\ :sub:`d` or 3 mV on Cref at tt and at ss_cold, against a fifteenth of it on 30 pF. The fit of the fixed time made up for it with a negative stretch, so the fixed time came out near −3 µs on 30 pF, and the pull of one oscillator by the other then put B's trip after its own edge, so B on the sensor was never pulled. The model now fits the peak over vth against the ramp's slope over the points of its period fit, and takes the intercept as the offset and the slope of that line as the trip delay t\ :sub:`d`. t\ :sub:`d` reads 300 to 349 ns at tt and 453 to 486 ns at ss_cold for A and B, and the pull uses it (signoff sim of the model bench at tt and at ss_cold, 2 samples each, schematic). The rest of the period, the reset pulse, the release and the ramp's departure from a straight line, is fitted apart from t\ :sub:`d` against the ramp time, and reads 220 to 330 ns on Cref and 590 to 920 ns on 30 pF in the same runs. With the ratio decks on the schematic at tt the model now agrees within +0.034% at 5 pF, +0.015% at 2 pF and +0.016% at 30 pF (signoff sim of the agree bench at tt).

Trip at the comparator's balance
--------------------------------

The trip was first taken where the comparator's first-stage output (the drain of MI1) crosses its diode node (the drain of MI2), with the ramp's level there as the offset and the time to the reset as t\ :sub:`d`. At tt sample 1, A's comparator on Cref fired with its output 16 mV below the diode node, so the crossing never came before the reset and the run stopped on a failed measure (own run of the model bench's scout deck). On B the ramp's level at the crossing read 0.33 mV above vth on 2 pF, 1.92 mV below on 5 pF and 3.35 mV below on 30 pF, and the time to the reset 167, 347 and 1044 ns (own run of the main deck at tt sample 1). The first stage lags the ramp by about 0.44 µs, and the detector after it trips near 0.8 mV of input above the balance, so that crossing is no trip level either. The trip is therefore taken from the peaks against the slope (Model offset taken at the ramp's peak), which needs no inner net of the oscillator.

Threshold apart in the model's two runs
---------------------------------------

The model bench runs a scout deck, which probes the nets and times A on Cref, and a main deck that times the rest. At tt sample 1, vth settled at 400.9 mV through the scout run and at 403.3 mV through the main run, and read 404.3 mV against 406.5 mV at 370 µs already, before the scout's probe, although both decks start from the same supply ramp on the same netlist (own runs of both decks with vth written out). The model took A's reference period from the scout run and every period of B from the main run, so A and B met at two levels of vth. A is now timed on Cref in the main run as well, and every point of the fit comes from that run, where vth reads 400.9 mV. Why one netlist settles at two levels of vth in two decks was not found.

Time-out and trim load in one clock
-----------------------------------

In the controller's clocked process the trim load is written after the time-out. With cal_each set and a conversion waiting on its calibration, a time-out at the clock where trim_load rose cleared busy and the waiting flag, and the trim load then set busy again from the flag's value before that clock, so the controller rested idle with busy high. The trim load is now refused in the clock of a time-out. The logic bench drives both in one clock, and on the former controller it reports three failures (own Verilator run of the bench), on the present one none (make logic).

Wide mirror devices against a diode of narrow units
---------------------------------------------------

Each oscillator's mirror was 144 separate units of W 0.56 L 10, which Magic extracts as 144 devices. Written as a few wide devices, the same W/L carries far less current than the units at the same gate voltage: against a diode of four W 28 L 10 devices at 20 nA, a W 0.56 L 10 device carried 2.45 times the current of a W 28 device for its W/L at tt, 1.80 times at ss_cold and 3.22 times at ff_hot, and the ratio falls steeply between W 1 and 7 µm (own operating points, schematic devices, no mismatch). The kit multiplies each corner's threshold shift by 0.992 + 0.056/W (W in µm), so a narrow device also moves more with the corner than a wide one. By these ratios, four W 20.16 L 10 devices against the bias's 160 units would carry about 7 nA at tt, and a different share at each corner. The bias's diode MP1 and its 1:1 mirror MP2 are now four devices each in the mirror's geometry (MM1 to MM4, W 32.4 L 6, 36 units each; MP1 and MP2, W 36 L 6, 40 units each), so the ratio no longer depends on the corner. A's charge current at code 16 reads 18.3 nA at tt, 14.1 nA at ss_cold and 28.3 nA at ff_hot, against 17.9, 14.5 and 26.8 nA on the former units (sweep deck without mismatch, ramp held at vdd/6, schematic).

Binary trim of five devices
---------------------------

The trim is five pfet_01v8_lvt devices of 1, 2, 4, 8 and 16 units, each behind its own pfet_01v8 switch (W 0.5 to 8 µm, L 0.5, well on its own source) and an inverter chain from vdd, so B's array has 40 devices and A's pinned array 10. Two limits set the sizes. Every device sits on vpb, so its W/L is fixed by its current and its area grows with L squared. A 15 to 16 step of 0.25 LSB sigma at ss_cold needs about 28 µm² of gate a unit, which at the W/L of a mirror of four W 20.16 L 10 devices needs L near 22 µm, beyond the kit's long bin (8 to 20.2 µm). The corner shift of 0.992 + 0.056/W also moves the narrow low bits against the wide high ones: with a unit at W/L 0.07 in devices wider than 7 µm and the widths set at tt, the 15 to 16 step without mismatch read 1.00 LSB at tt, 1.59 LSB at ss_cold and 0.49 LSB at ff_hot (own operating points against an ideal 20 nA diode). A unit is therefore W/L 0.15 in wide devices, which widens the low bits, gives a unit about 60 µm² of wide device at L 20, and lengthens the mirror and diode in proportion. Over 250 random sets of the five devices at ss_cold, with bit 4 at L 17, the step sigma read 0.198 LSB (own operating points). The widths were set without mismatch at ss_cold, where the row lies.

Scaling every width by the same factor did not scale every weight: bit 1 crossed from the kit's 3 to 5 µm bin into the 5 to 7 µm bin, and the 3 to 4 step read 1.17 LSB at tt. The currents of single bits also differed from the steps at the carries, by up to 0.09 LSB at 15 to 16 (sweep deck without mismatch at tt), so the widths were set from the steps of the sweep deck itself. Without mismatch, every step at ss_cold lies between 0.97 and 1.04 LSB and the 15 to 16 step reads 1.022 LSB, against 0.885 LSB at tt and 0.764 LSB at ff_hot (``make trim-sweep``, doc/results/trim_sweep.csv). The LSB is 0.616% of A's current at tt, so the range is −9.9% to +9.2%.

Over seeds 1 to 30 at ss_cold the 15 to 16 step reads 1.120 LSB mean with a sigma of 0.203 LSB, 0.236 LSB root mean square about one LSB, the worst step is 1.50 LSB, every seed is monotonic and in range, and the residual at the best code is −0.256% to +0.298% (``make trim-sweep``). Seeds 31 to 90 of the same deck read 0.995 LSB mean and 0.184 LSB sigma (own run), so the high mean of the first 30 seeds is their draw. Bit 0 carries 1.054 mirror units at ff_hot with the bits driven from 1.6 V, and the five off switches leak 1.24 pA (signoff sim of the crossing bench at ff_hot, schematic). The trim bench over 30 seeds at ss_cold reads every pair in range, a residual of −0.294% to +0.310% and an untrimmed sigma of 2.20% (signoff sim of the trim bench, schematic).

Code changes kick vpb
---------------------

The model bench's agreement row moved from +0.046% to +0.205% at tt (signoff sim of the agree bench, schematic), and with the thermometer arrays in place of the binary ones on the same mirrors it read +0.036%. The bench times A on 30 pF while B steps through codes 16, 0 and 31, and the fit of A then put its node at 7.0 fF against B's 9.8 fF. A change of B's code from 16 to 15 now moves A's charge current by +0.58% after 1 µs, +0.10% after 10 µs and about −0.03% for the next 300 µs, against 0.014% at most with the thermometer arrays, while B over A settles within 10 µs (own transient of bias, threshold and both oscillators with the ramps held at vdd/6, tt, schematic). The drain of an off bit's device rises to vdd, so each code change swings the drains of devices of up to 860 µm², which is the likely path into vpb. The ratio of the two currents, which calibration and the trim bench use, settles fast, and the row is still met. A switch on each bit that steers the current of an off bit to a node at isum's level would keep the drains still; it is not built, because it doubles the switches.

Bias start-up with the larger gates on vpb
------------------------------------------

With the mirror and diode at L 8 (four W 43.2 and four W 48 devices), the gate area on vpb grew from about 3,800 µm² to about 9,100 µm² (sum of the device sizes), and bias_startup read 220 µs at ss_cold and 195 µs at tt against its 200 µs row (signoff sim of the startup bench, schematic). After the start-up pull-down releases, vpb recovers from its overshoot through the diode, and the time goes with the gate capacitance. The mirror and diode are now L 6 at the same W/L, about 7,000 µm² in all, and the row reads 167.8 µs at ss_cold and 147.0 µs at tt, with 14.6 and 18.0 nA in the diode (signoff sim of the startup bench, schematic). At L 5 it read 135 µs at ss_cold, but the shorter mirror raised the charge current at ff_hot by 9% over the former units, against 5% at L 6. The margin is smaller than the former 102.4 µs, and the extracted core, which added about 16% to the figure, has not been run on the new devices.

Cascode gain against the summing node
-------------------------------------

On the drawn core, taking isum's wiring out of the extracted 30 pF deck at tt lowered B's ramp node from 56.2 to 44.8 fF, so isum's capacitance reached the ramp through the L 0.5 cascode (Design review, review of the drawn core). The cascode MC and its park copy MDUMP are now W 2 L 3 in two fingers, the same drain on chg. With chg forced from vth/2 to vth, isum moves by vth/2 divided by 134 at tt, 135 at ss_cold and 130 at ff_hot, against 19 at tt and 24 at ss_cold for L 0.5 (own DC sweeps of bias, threshold, oscillator and pinned trim, schematic). isum rises from 0.62 to 0.76 V at ss_cold, which leaves the mirror 0.14 V, and the charge current at vth + 0.1 V still lies within 0.061% of its value at vth/2 there, against 0.054% for L 0.5. On the schematic, B's node reads 9.79 fF at tt, 12.94 fF at ss_cold and 9.74 fF at ff_hot, against 11.93, 14.79 and 11.97 fF before, and ratio_5p reads −0.904%, −0.777% and −1.044%, ratio_30p −1.371%, −1.581% and −1.546% (signoff sim of the ratio and ratio_30p benches, schematic). node_capacitance still misses at ss_cold, where the comparator's sense device takes most of it.

Slow oscillator nodes on channel tracks
---------------------------------------

With the mirrors and trim redrawn as a cross-quad of eight wide devices and five binary devices a side, the extracted core fell from 907 to 319 devices and isum's wiring from 269 to 90 fF, but every net still reached a third-metal track in the channel below its row. On the 30 pF deck at tt the comparator's reset came 245 ns after the ramp crossed vth against 91 ns on the schematic, the reset pulse lasted 282 ns against 83 ns, and Tref grew 1.5% more than Cref's probed capacitance explained (own runs of the deck, extracted and schematic, first 0.45 ms). The nodes that a vpt unit charges (the detector's pull-up, the reset timer) carried 8.6 and 9.2 fF of wiring, most of it in second-metal stubs that crossed the channel's tracks. Each row's own nets now run on third-metal tracks inside the row, at the height of their contacts where that is free, and only nets that leave the row use the channel. The detector node fell to 4.8 fF, the timer to 5.3 fF and the comparator's output from 27 to 17 fF, the reset came 201 ns after the crossing and the pulse lasted 138 ns (own run of the same deck). LVS and DRC stay clean.

Extracted decks and the KLU solver
----------------------------------

The 30 pF deck on the redrawn extracted core had not finished after 68 minutes at tt, while the same deck on the schematic core ended in 70 s. ngspice's own count over the first 0.45 ms gave 9,242 accepted points and 30 Newton iterations a point with KLU, against 3,186 points and 7.1 iterations a point with its default sparse solver (332 s against 35 s, the same reset times within 2 µs). With every wiring capacitor taken out of the extracted netlist, or with only its capacitors to ground, or only those between signal nets, the KLU run was as fast as the schematic's; with the capacitors to vdd and those between signal nets together it was slow. The cause inside the solver was not examined. The decks of benches/extracted.toml and the core row of signoff/cdc_core.toml now run without KLU: the whole 30 pF deck on the extracted core takes 116 s at tt, and the core configuration's sign-off 135 s against 649 s. The alswap configuration keeps KLU, because it simulates the schematic core, where KLU was the faster solver.

Node figure on the extracted core
---------------------------------

The node figure of the 30 pF deck reads B's slopes on 30 pF and on Cref against the probed net capacitances, so an error of 0.37% in B's slope on Cref moves it by about 8.6 fF at tt. On the extracted core with the first in-row routing it read 27.81 fF, and 19.16, 19.23, 18.14, 19.10 and 19.12 fF with, in turn, the wiring capacitors of B's lines, of Cref, of every net of B, of B's lines and comparator, and of Cx taken out, while the 30 pF error moved only between -2.51% and -2.56%, except where the wiring of Cref or Cx went with its probed capacitance (own runs of the deck that signoff sim wrote). Each of those sets holds part of the sub-femtofarad coupling between B's lines and the two capacitor nets, which alone cannot carry 8.6 fF, so B's slope on Cref moves with something that those couplings disturb, most likely the settling after the swap that the deck times it in. The cause was not found. On the extracted core the node figure is therefore uncertain by several femtofarads, while the ratio figures do not use it.

Ramp node on the drawn core
---------------------------

Three drawings of the compact core were run with the ratio decks on the extracted core (make -f tb/extracted.mk ratios, or the same decks through signoff sim at one corner):

.. list-table::
   :header-rows: 1

   * - Drawing
     - B's node (fF)
     - 5 pF error (%)
     - 30 pF error (%)
   * - mirrors and trim as wide devices, ramp lines joined on second metal above their devices, every other net in the channel; the first comparator and a mirror at L 8 that was changed later (tt)
     - 19.78
     - not run
     - -2.67
   * - every row's own nets inside the row; the first comparator (tt, ss_cold, ff_hot)
     - 27.81, 29.68, 27.78
     - -1.51, -1.65, -1.63
     - -2.51, -2.93, -2.70
   * - the same with the comparator whose wells ride on followers, its pair in three wells (tt, ss_cold, ff_hot)
     - 29.22, 29.84, 30.52
     - -1.54, -1.62, -1.77
     - -2.59, -2.85, -2.87

The schematic of the present circuit reads -1.24%, -1.28% and -1.49% at 30 pF and -0.79%, -0.63% and -1.04% at 5 pF (signoff sim of the ratio_30p and ratio benches at tt, ss_cold and ff_hot, schematic core), so the drawing adds 1.35% to 1.57% at 30 pF and 0.73% to 0.99% at 5 pF. Most of it is fixed time: Tref grows with the wiring of the comparator chain and of the reset paths, which the schematic does not carry. The node figures above are uncertain by several femtofarads (Node figure on the extracted core). ratio_5p on the extracted core stays in signoff/pending under extracted_core with these figures.

Model bench sample on the divider's false solution
--------------------------------------------------

In the sign-off run of .ci/run on the tree of the comparator on followers, the model bench at ss_cold sample 4 stopped in its scout run with "Timestep too small" at 403 µs on the park node of oscillator B, and seven alswap rows had no value for that sample. A dump of the same deck showed vth at 1,911 V and vcas at -805 V from 5.6 µs on: the solver had taken one step of 5.5 µs across the 10 µs start-up ramp of vdd, and the res_xhigh_po divider of cdc_vth, whose body resistance falls with the square of its voltage, settled on its false solution at hundreds of volts; the scout's probe switches then left the solver no step it could take. The deck ran with the kit's ngbehavior=hsa and failed the same way with and without KLU; without hsa the sample ran. The model bench was the only bench with a 5 µs step limit (the others use 1 µs or less). Its supply ramps are now written as points 0.25 µs apart, so that no step crosses a ramp, and the model bench at ss_cold ran every one of five samples (signoff sim of the model bench at ss_cold, 5 samples, schematic core; read_5p 317 to 319 counts, read_30p -1.68% to -1.04%).

Supply change and the 30 pF read on the drawn core
---------------------------------------------------

The datasheet and the README gave supply_ratio (+0.17%) and the calibrated 30 pF reads as met from the schematic core, and called the drawn core's 30 pF figures a miss of the project's ±2.0% row only. A measurement of the drawn core outside the project's benches, at tt and code 16 with the controls driven by standard-cell buffers and the outputs loaded by flip-flops, found Tx/Tref at 5 pF changing by more than 0.5% from 0.9 V to 1.8 V, while the same measurement on the schematic core agreed with the supply bench. The cause is the fixed time that the drawing adds in the comparator chain and the reset paths (Ramp node on the drawn core), which weighs about twice as much at 0.9 V, where the periods are about half as long. The project's supply deck had not shown it, because its run on the drawn core was stopped (Extracted core too slow for the converter benches). The ratio decks on the drawn core read 30 pF at -2.85% at ss_cold and -2.87% at ff_hot at code 16 (make -f tb/extracted.mk ratios), outside the specification's 2.5% before any trim residual, so a calibrated 30 pF read on the drawn core misses 2.5%, plain or chopped. The documents and signoff/pending now give both as failing on the drawn core. The circuit is unchanged, and both stay under extracted_core with the fixed time of the drawing.

The datasheet gave no limit on the resistance in series with the sensor, which the reset pulse, shortest at ff_hot, must settle 30 pF through. One run of the 30 pF ratio deck at ff_hot on the drawn core, on a copy with 330 Ω between the pad and the sensor, read -2.91% against -2.87% without it, and the pad's lowest level after a reset -3.94 mV against -1.38 mV (signoff sim benches/extracted.toml ratio_30p --corner ff_hot). The datasheet gives 330 Ω as the maximum. No larger resistance was run.
