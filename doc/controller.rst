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
   * - trim_load, trim_in[4:0]
     - input
     - takes trim_in as the code in use and ends or skips the search; ignored while a conversion runs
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
   * - conversion
     - en_a, en_b
     - sel_acref, sel_bcx

Conversion
----------

A rising edge of start with a nonzero preset and a valid trim code sets the conversion route. A host that holds start high gets one conversion. After eight clocks that flush the synchronisers, the first B edge is discarded, the next opens the window, and every later B edge decrements the down counter preset to M. The up counter counts A edges while the window is open. An A edge in the closing cycle is counted, one in the opening cycle is not. When the down counter reaches zero, count takes the up counter, done rises and the route is switched off. An up counter that would pass 4095 ends the conversion with err.

Calibration
-----------

Calibration runs 1024 clocks after rst_n is released, on recal, and on a start while the code is invalid. Each measurement waits 1024 clocks after its route is set, discards the first period and times 32 periods in clocks. A on Cref is timed once (DA). B on Cref is timed at each trial code of a five-step binary search from the top bit (DB), and a bit is kept where DB is longer than DA, because a longer period means too little current in B. trim_load ends a search at once and keeps trim_in. It is taken only while the controller is idle or calibrating, so a code cannot change inside a window. A load asked for during a conversion must be held until busy falls.

Every wait for an oscillator edge is bounded by a 12-bit clock counter. When 4095 clocks pass without the awaited edge, err rises, busy falls, the route is switched off and the code is marked invalid, so the next start calibrates first.

Not built yet
-------------

The following parts of the plan are open and stand in ``signoff/pending``.

- Bracketing of each DB between two DA measurements, the repeat of a trial whose two DA differ by more than 2 clocks, and the comparison of the codes on both sides of the result (design review R4 and R6; ``trim_monotonic``, ``calibration_drift``).
- The chopped read (``chopped_read``). A code found at one supply is off at another by the change of the comparator offsets over VDD/3, up to 0.7% per sigma between 0.9 V and 1.8 V, which a 30 pF read at the far supply cannot absorb inside 2.5%. The rule for the read is therefore that the window is split in two halves of M/2 sensor periods, the oscillators are swapped between them (A on Cx and B on Cref for the second half, with its own discarded first edge), and count is the sum of both halves, so that the mismatch of the pair cancels to first order whatever the supply. A model case calibrates at one supply limit and reads 30 pF at the other, and gates the read.
