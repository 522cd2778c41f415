Controller
==========

``cdc_ctrl`` (``rtl/cdc_ctrl.sv``) runs on the 1.8 V always-on supply from the 1 MHz clock. It holds the two 12-bit counters, the calibration search and the drive of the oscillator enables, the swap matrix selects and the trim code. Every output comes from a flip-flop. The oscillator outputs ``osc_a`` and ``osc_b`` carry one pulse of about 5 µs a period. They are synchronised by two flip-flops, and each rising edge counts one period. The pulse is longer than two clocks and the gap between pulses is longer still at every corner, so no period is lost to the synchroniser.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 1 MHz clock, asynchronous reset (low active)
   * - start
     - input
     - one conversion on each rising edge, ignored while busy
   * - preset[11:0]
     - input
     - M, the window in sensor periods; 0 is refused with err set
   * - chop
     - input
     - splits the window in two halves with the oscillators swapped, sampled at start
   * - cal_each
     - input
     - runs a calibration before every conversion
   * - trim_load, trim_in[4:0]
     - input
     - takes trim_in as the code in use and ends or skips the search; ignored while a conversion runs and in the clock of a time-out
   * - recal
     - input
     - runs the calibration again, after a conversion in progress
   * - osc_a, osc_b
     - input
     - oscillator outputs from the level shifters
   * - count[11:0]
     - output
     - n, valid while done is high
   * - trim[4:0]
     - output
     - code in use
   * - busy, done, err
     - output
     - sequencer state
   * - en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx
     - output
     - oscillator enables and swap matrix selects

Routes
------

.. list-table::
   :header-rows: 1

   * - Route
     - Enables
     - Selects
   * - off
     - none
     - none (both capacitors held in reset)
   * - A on Cref
     - en_a
     - sel_acref
   * - B on Cref
     - en_b
     - sel_bcref
   * - read
     - en_a, en_b
     - sel_acref, sel_bcx
   * - swapped read
     - en_a, en_b
     - sel_acx, sel_bcref

Conversion
----------

A rising edge of start with a nonzero preset and a valid trim code sets the read route. A host that holds start high gets one conversion. After eight clocks that flush the synchronisers, the first B edge is discarded, the next opens the window, and every later B edge decrements the down counter preset to M. The up counter counts A edges while the window is open. An A edge in the closing cycle is counted, one in the opening cycle is not. When the down counter reaches zero, count takes the up counter, done rises and the route is switched off.

With chop high the read is split in two halves. The first half is the read above over M - floor(M/2) B periods. The route is then switched off for one clock and set to the swapped read, with A on Cx and B on Cref. After another guard of eight clocks the first A edge is discarded, the next opens the window, and B edges are counted over floor(M/2) A periods. The up counter is not cleared between the halves, so count is the sum of both. The mismatch of current and comparator offset between A and B then cancels to first order, whatever the supply. With M = 1 the second half is empty and the chopped read equals the plain one.

An up counter that would pass 4095 ends the conversion with err set and done low, in either half.

A start with the code invalid, with a recal pending, or with cal_each high runs a calibration first and converts at its end without a second start. Each oscillator starts from reset when its route is set, so its discarded edge comes one period later and the guard of eight clocks ends inside that period. The time from start to done, in clocks, is about

.. list-table::
   :header-rows: 1

   * - Read
     - Clocks from start to done
   * - plain
     - (M + 2) Tx + 3
   * - chopped
     - (M1 + 2) Tx + 1 + (M2 + 2) Tx' + 3

with Tx the period of B on Cx, Tx' that of A on Cx, M1 = M - floor(M/2) and M2 = floor(M/2).

Calibration
-----------

Calibration runs 1024 clocks after rst_n is released, on recal (after a conversion in progress ends), on a rising edge of start while the code is invalid, and before every conversion while cal_each is high.

Every measurement sets its route, waits 1024 clocks for the oscillator to settle, and then counts clocks from the next edge of the timed oscillator over P periods. P is 32 for A (DA) and for B (DB) at the top three trial bits, and 64 for B at bits 1 and 0 and in the final compare. Between measurements the route is off for one clock.

The search is a binary search from the top bit in which every DB is bracketed by two DA measurements, so that a linear drift of the supply cancels. A first DA is taken as DA_prev. For each bit from 4 down to 0, B is timed at the code found so far with this bit set, and A is timed again (DA_next). A longer B period means too little current in B, and a set bit adds current, so the bit is kept when

.. list-table::
   :header-rows: 1

   * - Trial bit
     - Bit kept when
   * - 4, 3, 2 (DB over 32 periods)
     - 2 DB > DA_prev + DA_next
   * - 1, 0 (DB over 64 periods)
     - DB > DA_prev + DA_next

and DA_next then becomes DA_prev. Timing the last two bits over 64 periods halves the quantisation of the comparison near the result.

When DA_next differs from DA_prev by more than 2 clocks, the trial is repeated (DB and a new DA_next, with the last DA_next as DA_prev). At most three repeats are made, after which the last bracket is used.

The search ends with a final compare of the codes c - 1, c, c + 1 and c + 2 around its result c, clamped to 0 to 31 with each code timed once, so that a wrong decision at a small or reversed step of the trim is undone. Each is timed over 64 periods and bracketed by DA under the same repeat rule. The code with the smallest \|DB - (DA_prev + DA_next)\| becomes the code in use, the lower code on a tie. The code is then valid and busy falls, unless a conversion is waiting.

Without repeats a calibration makes 19 measurements of 800 periods in all, so it takes about 19 x 1025 + 810 T clocks, with T the period on Cref. With A's period on Cref at tt on the schematic (45.8 µs) that is about 57 000 clocks, or 57 ms. Each repeat adds two measurements.

trim_load ends a search at once and keeps trim_in as the valid code in use. It is taken only while the controller is idle or calibrating, so a code cannot change inside a conversion. A load asked for during a conversion, or in the clock of a time-out (Time-outs), is ignored and must be repeated after busy falls.

Time-outs
---------

Every wait for an oscillator edge, the first edge of a measurement and the discarded edge of a read included, is bounded by a 12-bit clock counter. When 4095 clocks pass without the awaited edge, err rises, busy falls, the route is switched off, a waiting conversion is dropped and the code is marked invalid, so the next start calibrates first. Inside a window both oscillators are watched. A supply dip that stops an oscillator for less than 4095 clocks only lengthens the window.

A trim_load in the clock of a time-out is not taken. Otherwise the load, which ends a calibration by setting busy from the waiting conversion's flag, would read that flag before the time-out clears it, and the controller would rest idle with busy high. The logic bench drives both in one clock during a calibration that a conversion with cal_each waits on.

Not built yet
-------------

The model cases that go with the search and the chopped read stand in ``signoff/pending``: a calibration during a supply ramp and a step (``calibration_drift``), and a calibration at one supply limit followed by a 30 pF read at the other (``chopped_read``).
