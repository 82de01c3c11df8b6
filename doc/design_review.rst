Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed to remove it. No limit was eased. The last column says
which test or run covers the finding today, or that the part it needs is not
built yet and stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Uncancelled MASH 1-1-1 phase (about 670 ps rms after the loop) puts
       245 Hz rms on the mean frequency of a 104 us half bit at 4.8 kbit/s,
       2.5% of a 10 kHz deviation, with worst bits above 5%.
     - high
     - Quantization-noise cancellation: a 6-bit DAC made from the programmed
       pump current removes the accumulated error charge in the same reference
       cycle.
     - The DAC (qdac) and the cancellation word of the modulator are built and
       run in the transistor loop. The model's FSK run and the planted
       DAC-sign fault are not built yet (pending).
   * - R2
     - At the slow corner R times C is 1.31 of typical. With a trim that holds
       the unity-gain frequency, the zero and poles move down and the margin
       falls to 49 to 50 degrees, 46.6 at a 15% trim error.
     - high
     - Filter placed for R times C from 0.74 to 1.31 with the trim error held
       to 8%: C1 46 pF, R2 230 kOhm, C2 1.0 pF, R3 130 kOhm, C3 1.0 pF.
     - The filter (lf) is built with these values. The model's phase-margin row
       is not built yet (pending).
   * - R3
     - A precharge from the forcing ladder (312.5 nA) needs at least 141 us for
       the 44 pC of C1, drags the middle tap during band search and makes the
       trim's voltage step 34% low.
     - high
     - The ladder carries 32 unit currents, and the filter precharges through
       its own low-impedance path before band search.
     - The tunectl bench measures the precharge time and the forced voltages.
       It shows that the zero node behind R2 needs up to 63 us, so the
       sequencer must hold the precharge through band search and trim. The
       sequencer and the model's lock time are not built yet (pending).
   * - R4
     - A binary search leaves the target up to one band step off, and with the
       455 kHz receive offset and FSK the loop must tune 2.35 MHz from the middle
       voltage, which pushes the pump node out of its 0.45 to 1.25 V window.
     - high
     - A last count of the neighbouring band, fine steps of at most 2.5%,
       KVCO of 9 to 13 MHz/V, and a settled tune voltage held to 0.70 to 1.00 V.
     - The vco bench judges coverage only inside 0.70 to 1.00 V. The model's
       check of the settled voltage on every channel is not built yet (pending).
   * - R5
     - The starving current follows the bias (about T^1.3/R^2), so the ring
       must span 3.9:1 across the crossings while a 5-bit bank reaches about
       2.2:1. The three CI corners span only 1.31:1.
     - high
     - A 2-bit coarse range of the starving current ahead of the five
       capacitor bits.
     - The vco bench sweeps every coarse range and band at each corner. The run
       at the crossings is recorded in the datasheet.
   * - R6
     - In lock the feedback edges move by the modulator's 38 ns around the
       reference edges, so a window closed on the reference's rising edge
       counts 63, 64 or 65 and lost lock asserts every other window.
     - medium
     - Latch the feedback count on the reference's falling edge, accept a
       difference of 1 and declare loss at 2 or more.
     - The lock detector is not built yet (pending), and finding L1 below
       changes this rule.
   * - R7
     - A VCO too slow even at band 0 gives the same trace as a legal band 0,
       band 31 is never checked at the low forced voltage, and an 8-bit counter
       wraps a count of 400 to 144.
     - medium
     - Count an edge band once more at the extreme forced voltage and fail if
       the target is still out of reach, and make every counter saturate.
     - Logic not built yet (pending).
   * - R8
     - The frequency error settles only after 41 to 46 us, leaving 14 to 19 us
       to average in a 60 us run, and a 100 ns reference step moves the pump
       node by 0.49 V, out of its window.
     - medium
     - A 20 ns phase step, a run of the settling time plus 40 us with
       cancellation on, the error averaged over the last 40 us, and the CPU
       time recorded.
     - The loop bench has the 20 ns step, cancellation on, the settling time
       plus 40 us and the CPU time, but that whole run takes hours a corner on
       transistors and has not been made. CI runs ten transistor cycles from
       the step instead, and the lock rows are pending.

Findings of the second review
-----------------------------

These were found by reading the plan and the specification. Each was checked
here by the shortest run or calculation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A steady frequency error below 1/64 changes the 64-cycle count by 0 or 1
       a window, so lock is declared and held with the LO up to 420 kHz off
       (1% slow at the tune limit gives 270 kHz off channel). A locked loop
       never slips a cycle, because the edges move by only 37 ns and the count
       is latched 250 ns away.
     - high
     - Carry the count difference from window to window without resetting it.
       Declare lock only while it stays constant, and loss on any change.
     - The lock detector is not built yet. The rule is in the logic's
       description and the case (a steady 0.5% error must never show lock) is
       on the pending list.
   * - L2
     - Forced voltages made as I times R from a beta multiplier rise at least
       with absolute temperature: a 0.85 V middle voltage at 27 C becomes
       0.66 V at -40 C and 1.01 V at 85 C, and band search centres the band
       outside the 0.70 to 1.00 V window.
     - high
     - The middle voltage comes from a res_high_po divider of the supply, held
       by a buffer. Only the low and high steps come from the 32 unit currents,
       so their difference still follows the pump current and the resistor.
     - The tunectl bench prints the middle voltage at every corner, where the
       rows tune_mid_window_low and tune_mid_window_high hold it to 0.70 to
       1.00 V. It was run once at four crossings, giving 0.803 to 0.888 V.
