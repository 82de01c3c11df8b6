Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed to remove it. No limit was eased. The last column says
which test or run covers the finding today, or that the part it needs is not
built yet and stands in ``signoff/pending``. Rows named here are rows of
``signoff run signoff/needlo.toml``, which CI runs.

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
     - The model bench's ``fsk_deviation`` row at every corner (at least 200
       bits), with the DAC's charge from the modulator's own words
       (``qdac_sequence``). The planted fault
       ``tests/faults/qdac_sign_crossed.patch`` crosses the DAC's sign decode
       in the schematic and the drawing and is caught by ``jitter`` (R36).
   * - R2
     - At the slow corner R times C is 1.31 of typical. With a trim that holds
       the unity-gain frequency, the zero and poles move down and the margin
       falls to 49 to 50 degrees, 46.6 at a 15% trim error.
     - high
     - Filter placed for R times C from 0.74 to 1.31 with the trim error held
       to 8%: C1 46 pF, R2 230 kOhm, C2 1.0 pF, R3 130 kOhm, C3 1.0 pF.
     - The model bench's ``phase_margin`` row at every corner, with the
       measured delays, parasitics and detector gain, and ``trim_error_pct``
       printed beside it.
   * - R3
     - A precharge from the forcing ladder (312.5 nA) needs at least 141 us for
       the 44 pC of C1, drags the middle tap during band search and makes the
       trim's voltage step 34% low.
     - high
     - The ladder carries 32 unit currents, and the filter precharges through
       its own low-impedance path before band search.
     - The tunectl bench measures the precharge time and the forced voltages.
       It shows that the zero node behind R2 needs up to 63 us, so the
       sequencer must hold the precharge through band search and trim, which
       it does (R13). The model's ``lock_time`` row includes the precharge.
   * - R4
     - A binary search leaves the target up to one band step off, and with the
       455 kHz receive offset and FSK the loop must tune 2.35 MHz from the middle
       voltage, which pushes the pump node out of its 0.45 to 1.25 V window.
     - high
     - A last count of the neighbouring band, fine steps of at most 2.5%,
       KVCO of 9 to 13 MHz/V, and a settled tune voltage held to 0.70 to 1.00 V.
     - The vco bench judges coverage only inside 0.70 to 1.00 V, and the model
       bench's rows ``vtune_window_low`` and ``vtune_window_high`` hold the
       settled voltage of every channel in TX and RX to 0.70 to 1.00 V.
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
     - The logic bench's case that holds a locked model loop with dither and
       cancellation for 1 ms (lost lock never asserted), and the planted fault
       ``logic_lock_edge.patch`` (first stage latched on the rising edge).
   * - R7
     - A VCO too slow even at band 0 gives the same trace as a legal band 0,
       band 31 is never checked at the low forced voltage, and an 8-bit counter
       wraps a count of 400 to 144.
     - medium
     - Count an edge band once more at the extreme forced voltage and fail if
       the target is still out of reach, and make every counter saturate.
     - The logic bench's cases with the target below band 0, above band 31
       and a first count above 255, each expecting calibration failed.
   * - R8
     - The frequency error settles only after 41 to 46 us, leaving 14 to 19 us
       to average in a 60 us run, and a 100 ns reference step moves the pump
       node by 0.49 V, out of its window.
     - medium
     - A 20 ns phase step, a run of the settling time plus 40 us with
       cancellation on, the error averaged over the last 40 us, and the CPU
       time recorded.
     - Replaced by R11: the loop bench's settling run, with the window of
       R15.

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
     - The logic bench's case with a steady 0.5% frequency error, which must
       never show lock. Loss of lock is declared when the carried difference
       reaches 2, as the plan's loss rule gives it.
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

Findings of the review of the first loop
----------------------------------------

These were found by reading the first closed loop's netlists, waveforms and
documents, and by rerunning its decks with one option changed.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With ``xtrtol=7`` the loop deck stepped through the 0.4 ns clock edges
       at its 0.37 ns largest step, and the static divider counted 27, 24, 40,
       26, 20 where the words gave 27, 27, 28, 26, 28.
     - high
     - The loop deck keeps the trtol of 1 that its XSPICE parts set, with a
       100 ps largest step. Every flop at the VCO rate (mmd cells, retimer,
       window, lobuf) is a clocked-inverter flop with its own sharpened,
       non-overlapping phases, so no count hangs on a sub-step detail.
     - The mmd bench's ``ratio_errors`` row (every word 23 to 31 and the
       largest steps, at the loop's step and a quarter of it), and the loop
       bench's ``count_errors`` row over the ten transistor cycles.
   * - R10
     - The detector gain near zero phase read 68% of Icp at a 0.37 ns step
       and 84.8% at 0.093 ns, so neither figure was converged.
     - high
     - Every timing figure is measured at a step that resolves its edges and
       rerun at a quarter of it. The detector's reset delay was lengthened so
       the pump currents settle before reset.
     - The pfdcp bench's ``pd_gain`` (at least 80% at a step of at most
       10 ps), ``pd_gain_step`` and ``pd_monotonic`` rows, the mmd bench's two
       steps, and the lobuf bench's duty at both steps.
   * - R11
     - The whole transistor loop can't run through settling and a window in
       CI, and the ten-cycle stand-in started from a miscounted pre-run.
     - high
     - The bench ``loop`` runs the settling run (transistor detector, pump,
       DAC, filter, tune control and bias, with event-driven VCO, dividers,
       retimer and window fitted at the corner) and ten transistor cycles
       started in lock from the modulator's predicted edges.
     - ``lock_typical`` and ``lock_corners`` from the settling run, and the
       ``count_errors`` and ``correction_right`` rows from the ten cycles,
       with the CPU time of each run printed.
   * - R12
     - The DAC ran all 63 cells continuously, about 32 uW against 20 uW.
     - medium
     - The source cells dump into the sink cells through an inner node held
       by three surplus units, with 200 nA lines.
     - The pfdcp bench's ``qdac_power`` (at most 20 uW at typical) and
       ``qdac_gain`` (at most 10% at every corner) rows.
   * - R13
     - The filter's zero node charges only through R2, in up to 61 us.
     - medium
     - The sequencer holds the precharge through band search and trim.
     - The logic bench's cold-start cases at every corner, and the model's
       ``lock_time`` row, which includes the measured precharge.
   * - R14
     - The loop bench could not fit its CPU budget with the retimer and
       window on transistors in the settling run.
     - medium
     - The retimer and window are event-driven in the settling run, the
       quarter-step checks run on the block benches, and the settling run
       and the ten cycles run side by side.
     - The CPU time printed for each run. CI's total is over the 200 CPU
       minutes that a two-core machine needs, and stands in
       ``signoff/pending`` (``ci_cpu_budget``).
   * - R15
     - A fit over 15 to 25 us after the step reads about -70 ppm on the
       step's R2 C1 tail.
     - medium
     - The window runs from 45 to 65 us after the step.
     - The settling run prints ``window_start_us`` and ``window_us`` beside
       ``freq_error_ppm``.
   * - R16
     - The white-noise formula gives about 2 ppm where the spread of windows
       is 7.8 ppm.
     - medium
     - The standard error comes from the residual's lag-one autocorrelation.
     - ``freq_stderr_ppm`` printed by the settling run, and its test with a
       correlated residual of known spread.
   * - R17
     - A divider that miscounts passes the lock rows when only the
       behavioural settling run is judged.
     - medium
     - ``freq_error_ppm`` is the larger of the settling run's error and the
       error that the ten cycles' counts imply.
     - The loop bench's ``freq_error_ppm``, and the mmd bench's
       ``ratio_errors`` row.
   * - R18
     - A 20 ns step can't show a detector with low gain within a nanosecond
       of zero.
     - medium
     - The comparison adds a frequency step of the FSK swing. The
       cycle-by-cycle model runs from the settling run's own state and words,
       with the modulator's displacement removed on both sides, on the run's
       own VCO table, and with a detector curve measured at the run's pump
       code on the pfdcp bench's sweep deck, out to the modulator's 30 ns,
       each pulse with the DAC word that cancels it, as in the loop.
     - ``model_error_pct`` from the loop bench at every corner, with each
       step's share printed beside it (met at every corner in the CI run of
       revision 75ddaff, 17.5% at fast), and the agreement tests: the model against itself, a factor of
       two in loop gain, a swapped sign, and garbled traces.

Findings of the review of the logic, model and corners
------------------------------------------------------

These were found by reading the landed logic, model and two-run loop against
their code and a CI run, and by working cases by hand. No circuit fault was
found. The repairs of R19 to R24 are built, and the smaller repairs found in the
same review are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The loop bench sets its pump code from typed-in values (R2, the unit
       current, gain points at 0.70 and 1.00 V) and searches at 0.85 V, not
       at the tune control's forced voltages with the logic's counts, so its
       codes agree with the RTL's only by the coincidence of nominal values.
     - high
     - The loop bench searches at the forced middle voltage and trims from
       counts at the forced low and high voltages with the RTL's arithmetic,
       all measured at the corner in the same run.
     - The loop bench's ``band_code``, ``icp_code``, ``cal_trim_low_count``
       and ``cal_trim_high_count`` at every corner, from the sequencer's
       decisions (``model/calibration.py``) on counts of the transistor VCO
       over 32 settled cycles, at the tune control's forced voltages read in
       the same run (CI run of revision bf315c1). A code outside 8 to 63
       fails the bench. ``tests/test_calibrate.py``: the bench's calibration
       and ``rtl/sequencer.sv`` fed the same counts give the same codes and
       trials on three plants, a VCO of known frequency gives the RTL LO
       counter's counts over 16 and 64 periods, and a code outside its range
       fails rather than clamps.
   * - R20
     - The FSK step's size in the agreement is the model's own peak, so a
       model that overshoots more earns a larger denominator (17.5% at fast).
     - medium
     - The size is the transistors' response, the run less the model's
       prediction without the step, and both peaks are printed.
     - ``model_error_pct`` at every corner with both peaks printed
       (``check_agreement_fsk_step_model_peak_ns`` and ``_run_peak_ns``).
       ``tests/test_agreement.py``: the size is the response to the step
       alone, the error is taken against the run's response, and a known
       model and run of unequal peaks in both orders. In the CI run of
       revision bf315c1 the row read 17.3%, 11.3% and 21.6%, missed at fast;
       once the model took the VCO period of the carried error as the run
       does (the note on the model agreement's VCO period,
       ``tests/test_pll_period.py``), the CI run of revision b70d18e read
       7.9%, 7.3% and 6.6%.
   * - R21
     - The logic bench never shows loss of lock, so ``lost`` tied low passes
       every case.
     - high
     - Cases that hold the plant's LO 0.5% off once locked, and that stop the
       reference for ten cycles, each through lost lock, recalibration and
       relock.
     - The logic bench's cases ``lost_lock_held_off`` and
       ``reference_stops`` at every corner's plant, each through lost lock
       within its bound, the status held until written, precharge,
       recalibration and relock. ``tests/test_lock_lost_fault.py`` applies
       ``tests/faults/lock_lost_low.patch`` (``lost`` tied low) to a copy
       and expects the loss cases to fail there and pass on the design.
   * - R22
     - The logic bench checks only that calibration ends locked with a code
       inside 8 to 63, so a trim one step short or a band pick that keeps the
       farther band passes.
     - medium
     - Each lock case checks the band, the code against the RTL's formula
       and the model's calibration, and the settled tune voltage.
     - Every lock case of the logic bench (``check_calibration`` in
       ``tests/logic/cases.py``): band against the counted band nearest the
       target, code against the RTL's formula on its own counts and against
       ``model.sequence.calibrate`` on a copy of the plant (one code), and
       settled tune voltage inside 0.70 to 1.00 V.
       ``tests/test_logic_cases.py`` tests the nearest-band pick and the
       cycle count by state.
   * - R23
     - The model's calibration takes fewer reference cycles than the RTL's
       sequence (308 against 354 to 377 periods), so ``lock_time`` reads short.
     - medium
     - The model takes its cycle counts from the RTL's sequence, state by
       state, and the logic bench checks the time to calibration done.
     - ``lock_time`` at every corner from ``model/sequence.py``, which
       runs the sequencer's states with the RTL's cycles.
       ``tests/test_sequence.py`` runs ``rtl/sequencer.sv`` in Icarus and
       compares its cycles state by state with the model's, with and without
       held codes; the logic bench checks each cold start's time to
       calibration done against the model's within two cycles.
   * - R24
     - The sequencer can wait in CLOSED for ever, and a VCO that stops during
       a count hangs it with a forced voltage held.
     - high
     - A lock time-out in CLOSED with one retry and then calibration failed,
       and a reference-side time-out in DRAIN that returns a count of zero.
     - The logic bench's cases ``never_locks`` (done twice, then failed
       within 1824 cycles, everything off), ``lo_stops_in_search`` (failed
       within 200 cycles of ``lo_dig`` stopping, everything off) and
       ``count_restarts_from_zero``.
   * - R25
     - CI ran for 114.7 minutes of its 120 (a81c9c4), with the loop bench
       queued 14 minutes behind shorter runs and the DAC-sign fault rerunning
       the model bench at three corners.
     - high
     - The locked rows list the loop's rows first and the project's rows
       follow with the mmd and pfdcp benches first. The DAC-sign fault was
       caught through the ``jitter`` row, which runs at typical alone, until
       the DAC was drawn; the circuit fault that moves a model row is now the
       loop filter's zero resistor at half length (``lf_zero_half.patch``),
       caught by the ``bandwidth`` row at every corner. The
       ten cycles were tried at ``xtrtol`` 2 and 3 against the quarter-step
       check at every corner, and both moved the net charge at fast by over
       2%, so the deck keeps trtol 1. Every bench but the loop runs at a lower
       priority, so that the ten cycles keep a core each. With the drawn
       block, benches shared the runs of identical decks for a time, which
       R33 removed; the circuit fault on a model row is the DAC's crossed
       sign again, caught by ``jitter`` at typical, and the filter fault is
       caught by the filter's own bench (R36).
     - ``.ci/run`` prints its wall and CPU time, and the final run of each
       landing is held to 60 minutes on 8 cores: 33.5 minutes in the CI run of
       revision 641dfce, with the DAC-sign fault caught at 8698 ps against
       358 ps. The quarter-step check is ``make loop-quarter`` (the note on
       the loop's run time). The CPU total stays in ``signoff/pending``.
       The CI run of revision bf315c1, with the repairs of R19 to R24, took
       55.1 minutes on a slow day, and that of revision b70d18e 38.4 minutes
       (the note on CI's CPU budget). With the drawn block, the CI run of
       revision a815d25 took 62.3 minutes, and that of revision 3178291,
       with the shared runs, 52.3 minutes on a slower day.

The smaller repairs found in the same review, each with what covers it:

- The jitter estimate adds the detector's and the retimer's edge noise and
  takes the pump's and the DAC's noise at the trimmed code: the model bench's
  ``jitter_detector_ps`` and ``jitter_retimer_ps`` at every corner, and the
  bench fails if a noise set was measured at another code than the jitter
  record's. ``tests/test_noise.py`` gives the edge timing a known current
  and window, white and slow, and checks that the pump noise scales with
  its code.
- The pump's mismatch at codes 8, 32 and 63: the pfdcp bench's
  ``cp_mismatch_code8_pct``, ``cp_mismatch_code32_pct`` and
  ``cp_mismatch_code63_pct`` at every corner, with ``cp_mismatch_pct`` the
  worst. ``tests/test_pfdcp_measure.py`` checks the mismatch of known
  currents, the worst over codes in both orders, and a missing code.
- The settling run's VCO drives the top level's load, with lobuf and mmd as
  the capacitance measured from their transistors at the corner and no
  series resistor: ``clock_load`` in ``sim/settling.py``, logged by the loop
  bench, and ``test_timing_deck_carries_the_clock_load_as_capacitance`` in
  ``tests/test_settling.py``.
- The forcing outputs are registered with the precharge, the pump enable,
  the enable and the closed flag: ``test_rtl_forcing_follows_its_request_by_the_output_register``
  in ``tests/test_sequence.py`` holds every forcing change to the state
  change's edge.
- A feedback edge due within the retimer's delay of the settling run's
  stop is left out of the check that the detector follows the event-driven
  edges: the ``test_detector_edge*`` tests in ``tests/test_settling.py``, with a
  record that ends inside that delay, and records with an edge missing,
  displaced or extra, which must fail.

Findings of the review of the drawn block
-----------------------------------------

These were found by reading the drawn detector, pump and DAC, their benches and
their sign-off configuration, with two short schematic runs of the DAC and a
probe of its extraction. R26, R30 and R32 make the benches see the drawn block
as it is. R27 and R29 are built in the DAC's circuit and drawing, and R31 in part
in the retimer's drawing; what is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Three full-scale windows of each sign on the extraction gave 183, 137
       and 52 fC at +31 and 190, 55 and 0 fC at -32 against about 221 fC, with
       the steering rails, the unit gate lines and the dump node all moving,
       so no single line explained the shortfall.
     - high
     - A probe of every DAC line on the extraction at every corner, and the
       charge each line costs measured with the line held in a development
       run.
     - The pfdcp bench's probe at every corner (``probe_*`` figures: the
       charge of each of the six windows, two units' drain currents, and the
       level and largest move of ``vbn``, ``vbpq``, ``vbs``, ``ra``, ``vgn``,
       ``vgp`` and ``mid``), with its rerun at a quarter of the step as bench
       ``pfdcp_probe``. ``tests/test_pfdcp_measure.py`` tests the line
       measurements, ``tests/test_pfdcp_bench.py`` the probe's plan. The note
       on the DAC's line probe ranks the causes: the steering rails, then the
       unit gate lines.
   * - R27
     - The steering rails (200 nA diodes, about 1 MOhm) cannot meet a droop
       budget by decoupling alone.
     - high
     - No rail carries a steering gate's charge: each bit has a cascode of
       its own on ``vgn`` or ``vgp``, one finger a unit, and small switches
       behind it swing between the supplies, gathered with their drivers in
       one switch row beside the bit's cascodes (the note on the DAC's
       steering rails). The rails keep their 200 nA diodes and 800 fF.
     - The pfdcp bench's probe at every corner (``probe_vgn_move_*``,
       ``probe_vgp_move_*``, the six windows' charges) and the row
       ``qdac_memory``; ``qdac_gain`` and ``qdac_sequence`` in the model
       bench.
   * - R28
     - The DAC is matched to the pump, not to the detector.
     - medium
     - Every code within 5% of the detector's charge for the same time error.
     - Not built; the pfdcp bench prints the detector's gain near zero phase
       and the DAC's charge per word, both from runs with nothing else
       switching.
   * - R29
     - The DAC's full scale hangs on four single-unit mirrors.
     - medium
     - Each made of four units: the prescale source and the source line in
       series-parallel at 200 nA, the sink line's copy and diode in parallel
       at 800 nA.
     - The mismatch run of the DAC's full scale is not built:
       ``qdac_mismatch`` in ``signoff/pending``.
   * - R30
     - The drawn block's spur bench named the bias, filter, VCO and tune
       control, so signoff judged ``reference_spur_extracted`` on the
       schematic and the row stood pending with a reason that blamed the tool.
     - medium
     - The spur bench names pfdcp alone and includes the four blocks'
       schematics itself where signoff's netlist lacks them; the four leave
       the configuration's library list. The bias stays the bias block.
     - ``signoff run signoff/pfdcp.toml`` judges the row on the extraction at
       every corner (the note on the extracted spur row), and
       ``tests/test_spice.py`` tests the blocks added around the netlist.
   * - R31
     - The extracted retimer is 2.1 times slower and zero net charge moved from
       376 to 615 ps.
     - medium
     - Master and slave phases on rows of their own, short up and dn lines.
     - The retimer's two rows are built (the note on the retimer's rows);
       the pfdcp bench prints ``clk_to_fb_ratio`` and ``pd_zero_shift_ps``
       against pfdcp's schematic at the same corner, and the model bench
       ``pd_gain_pct``. The rows on them are not gated yet:
       ``retimer_rows`` in ``signoff/pending``.
   * - R32
     - The model's detector curve, measured with cancelling DAC words in one
       sweep, held the DAC's collapse (+120 fC at +30 ns) and read a detector
       gain of 120 to 129% at lock, while the model and pfdcp benches read the
       same block's small-phase gain as 88.6 and 79.1%.
     - high
     - The detector's curve swept with the DAC word zero, starting with the
       pfdcp bench's own sweep, and the DAC's window charge per word from a
       run of its own with a settled cycle before each window. The model
       takes its DAC from the windows under the modulator's own words (R35).
     - The model bench's ``pd_gain_small_pct`` against the pfdcp bench's
       ``pd_gain_pct`` and its ``qdac_charge_*`` against the pfdcp bench's,
       at every corner (the datasheet's extracted section).
       ``tests/test_model.py`` feeds the curve's builder and the DAC's table
       a known detector and DAC in both orders and checks the model's window
       charge. The block's memory is the row ``qdac_memory``.
       ``make model-split`` splits the rows between detector and DAC (the note
       on the model's detector and DAC).

Findings of the review of the model on the drawn block
------------------------------------------------------

These were found by reading the landing that made the model see the drawn block,
with a clean-clone CI run, the probe with the steering rails held by sources, the
DAC under the modulator's own words and one reviewer's reading of the repair's
plan. R33, R36 and R37 change the benches and the faults and are built. R34 is
kept by ``signoff/pending``. R35 and R38 are met by the DAC's repair, and
``qdac_sequence`` gates R35. R39's figure is printed, and the row that would
gate it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - Benches shared their runs through a store of finished decks
       (``sim/deckcache.py``), so a fault's copy recomputed only the decks
       that its patch reached and several benches printed figures of one run.
     - high
     - The store and its tests are gone. Each bench simulates every figure
       that it prints. Decks that several benches write live in ``sim/``
       (``sim/pfdcp_runs.py``, ``sim/tunectl_decks.py``,
       ``sim/mmd_decks.py``) and no bench loads another by its path.
     - No file under ``benches``, ``sim``, ``model`` or the Makefile names a
       store of runs. ``.ci/run`` prints its wall and CPU time, held to 60
       minutes on 8 cores (the note on CI's CPU budget).
   * - R34
     - Pending rows stood without their best figure, and the DAC-sign fault
       stood withdrawn.
     - low
     - Every pending row gives its best figure and the run that made it, and
       the DAC-sign fault is back (R36).
     - ``signoff/pending``, read against the CI run's table.
   * - R35
     - Under the modulator's own words the extracted DAC's source half
       delivers nothing from the sixth negative word on, so the model's DAC
       per word does not describe the block in lock.
     - high
     - Steering rails that carry no gate charge (R27) and a row that holds
       every window of the DAC under the modulator's own words within 5% of
       its word's charge.
     - The row ``qdac_sequence`` in the model bench at every corner, 30
       words at each channel with ``out`` held, which also gives the model
       each sign's charge per word; ``make qdac-sequence-quarter`` reruns it
       at a quarter of the step. ``tests/test_pfdcp_measure.py`` and
       ``tests/test_model.py`` test its arithmetic and fit.
   * - R36
     - Moving the filter fault to a bench of the filter left no circuit
       fault on a model row.
     - high
     - The DAC's crossed sign comes back as a patch of the schematic and the
       drawing (``tests/faults/qdac_sign_crossed.patch``, rebuilt with
       ``make layout`` in the fault's copy), caught by ``jitter`` at typical.
       The filter fault moves to the filter's own bench (``benches/lf.py``),
       loaded by the tune control in lock and the VCO's tune gate, whose row
       ``filter_impedance`` holds the input impedance at 90 kHz within the
       plan's filter at the kit's extremes of resistance and capacitance,
       widened by 5%.
     - Both faults in ``signoff/needlo.toml``. ``tests/test_lf_bench.py``
       tests the impedance read-out on a known series RC, a halved resistor
       and garbled input.
   * - R37
     - The locked spur row placed its run at the sweep's zero, and the
       model's detector curve took the same sweep, so no one bench could
       print both, and the check that the two benches' small-phase gains
       agree compared one figure with itself.
     - medium
     - The pfdcp bench finds its spur run's zero of net charge with a short
       search of its own (four cycles). The sweep, its quarter-step rerun and
       the DAC's runs at both steps move to the model bench, which prints
       ``pd_gain``, ``pd_gain_step``, ``pd_monotonic``, ``qdac_gain`` and
       ``qdac_gain_step``. The 2-point check becomes the same sweep run in the
       reverse order of offsets.
     - The row ``pd_gain_order`` (``model.pd_gain_order_change_pct``) at
       every corner. ``tests/test_pfdcp_runs.py`` reads a known line in both
       orders, a falling and a doubled slope, the reverse schedule and a zero
       outside the span.
   * - R38
     - A 36 kOhm rail at about 0.94 uA a rail does not fit the DAC's 20 uW.
     - medium
     - Each rail sized from the charge that a full-scale window draws on the
       extraction, within 11.1 uA of DAC supply at typical. With R27's
       cascodes the rails draw no window charge, so they keep their 200 nA
       diodes, and the four-unit mirrors add 0.6 uA.
     - ``qdac_power`` at typical and the probe's rail moves at every
       corner.
   * - R39
     - The DAC-against-detector ratio at +-16 and +-31 repeats ``qdac_gain``
       and cannot see the detector's slope.
     - medium
     - The ratio at every word of the DAC's run, each against the sweep with
       the DAC word zero at the same time error, held on the worst word.
     - The model bench prints ``qdac_detector_error_pct`` at every corner,
       and ``tests/test_pfdcp_measure.py`` checks that the schematic case of
       R28 fails it. The row is not gated yet: ``qdac_detector_ratio`` in
       ``signoff/pending``.
