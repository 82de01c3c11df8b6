# needlo datasheet

needlo is a fractional-N LO synthesizer for the 27 MHz transceiver of a wireless mouse and keyboard, on SKY130 at 1.8 V. A five-stage current-starved ring VCO at 53.0 to 54.6 MHz is divided by two to the 26.50 to 27.30 MHz LO. The loop is a type-II charge-pump PLL on a 2 MHz reference with a 16 + P multi-modulus divider, a dithered 20-bit MASH 1-1-1 modulator, and a 6-bit DAC that removes the modulator's quantization charge in the same reference cycle. A band search and a pump trim in the logic set the band and hold the loop gain over process, supply and temperature. The band search and the trim set the codes for the temperature and supply at which they run, and one band does not span the whole temperature range. When the temperature may have moved since the last calibration, write start before the LO is needed. Otherwise the drift ends in a loss of lock and a recalibration.

The detector, pump and DAC (pfdcp) are drawn, and every bench that runs them whole simulates their extraction (capacitance only): the model bench's detector sweeps and DAC runs, which give both the model's detector curve and DAC table and the block's rows, the pfdcp bench's probe, zero search and spur run, the loop's ten transistor cycles and timing run, and the model's edge noise. Decks that run the pump or the DAC alone at their operating points (pump currents and mismatch, the DAC's dc sweep and power, the pump's noise), the mmd bench's retimer and the loop's settling run take the schematic's blocks, because the extraction is flat and holds all three; the settling run on the extracted block less its retimer failed its own checks (the note on the settling run's core). The section "Extracted block" below gives every row that the extraction moved, beside its schematic figure, and names the runs that made them.

Every other figure, unless it says otherwise, comes from one run of `.ci/run` (which runs `signoff run signoff/needlo.toml`) in a clean clone of revision b70d18e on an 8-core machine (the note on CI's CPU budget), on the schematic. Every figure of that run but the model agreement and the CPU times is the same as in the CI run of revision bf315c1, the first with the repairs below. The block benches' figures are the same as in the CI run of revision 641dfce, which earlier versions of this datasheet quoted, but where a figure says it moved: the loop's codes now come from the sequencer's own search and trim on the transistor VCO, the model's lock time from the RTL's sequence, the jitter takes the detector's and the retimer's edge noise and the pump noise at the trimmed code, and the pump's mismatch is measured at three codes. The CPU times in the tables are b70d18e's, with every bench but the loop at nice 10. "Schematic" means the transistor netlists of `analog/` with junction areas and estimated wire loads, simulated in ngspice 45 with the sky130A models. "Extracted" means the drawn block's netlist from Magic, capacitance only, with its arrays of equal units merged into devices with m (the note on the extracted units). "Model" means the phase-domain model of `model/`, whose parameters come from block simulations made at the same corner in the same bench run.

## Extracted block

The drawn block is slower and carries more capacitance than the schematic's estimates (the layout section under the detector, pump and DAC). With the retimer's master and slave halves in rows of their own its clock to fb delay is 1.43 ns against 0.87 ns on pfdcp's schematic at typical, and with the pump's up steering gate on a wire of its own the detector's zero net charge lies at a feedback lag of 479 ps against 419 ps. The loop counts every divider period exactly and locks. The DAC's switches swing between the supplies behind a cascode per bit, so neither steering rail carries a switch's gate charge (the note on the DAC's steering rails), and every window delivers its word's charge whatever the words before it. Every row holds at every corner but the model's agreement with the settling run, which still takes the schematic's blocks and stands in `signoff/pending`.

Every charge of the pfdcp bench and of the model's detector is counted over whole reference cycles, from 50 ns before a cycle's fb edge to 50 ns before the next one's, because `out` holds about 96 fF of its own on the extraction and hands its share of a pulse or window to the filter only as it recovers (the note on the bench's charge span). The DAC's runs hold `out` at 0.85 V on a source, because with the filter on `out` the charge still on that capacitance at a cycle's end follows the words before and lands in the next cycle's count (the note on the smallest words). The model takes its detector curve from a sweep with the DAC word zero, and each sign's DAC charge per word from the DAC's windows under the modulator's own words.

Figures of the model, pfdcp and loop benches from the CI run of revision 54abf08 (`.ci/run`, clean clone):

| Row | Limit | extracted: typical | slow | fast | schematic (b70d18e): typical, slow, fast |
|---|---|---|---|---|---|
| pd_gain_pct, detector and pump near zero phase, DAC word zero | at least 80 | 86.5 | 88.7 | 82.5 | 91.7, 93.8, 90.9 |
| zero net charge at a feedback lag of (ps) | within 150 of pfdcp's schematic (plan) | 479 | 515 | 407 | 419, 469, 330 (pfdcp's schematic, same runs) |
| clk_to_fb_ps, retimer | at most 1.3 times pfdcp's schematic (plan) | 1433 | 1959 | 1071 | 872, 1192, 650 (pfdcp's schematic, same runs) |
| qdac_gain_error_pct, each window after a settled cycle | at most 10 | 1.18 | 1.15 | 1.18 | 3.18, 3.21, 3.43 (filter on `out`) |
| DAC window charge at +16, -16 (fC) | | -115.0, 116.0 | -112.6, 112.6 | -116.0, 116.4 | |
| DAC window charge at +31, -32 (fC) | | -220.2, 231.6 | -215.5, 224.4 | -222.0, 232.4 | |
| qdac_sequence_error_pct, every window under the modulator's own words | at most 5 | 2.66 | 2.79 | 2.13 | |
| the model's DAC, positive and negative words (% of Icp Tvco / 16 a word) | | 98.9, 100.6 | 99.0, 100.6 | 99.0, 100.4 | |
| qdac_memory_pct, one cycle after three full-scale windows | at most 2 | 0.54 | 0.60 | 0.42 | |
| largest move of `vgn` and `vgp` in a full-scale window (mV) | plan: 30 | 2.8, 3.2 | 2.2, 2.5 | 2.9, 3.9 | |
| qdac_power_uw | at most 20 at typical | 18.0 | 16.7 | 19.1 | 16.8, 15.6, 17.9 |
| reference spur at the LO, pfdcp bench (dBc) | at most -35 | -60.7 | -63.9 | -58.9 | -59.1, -62.0, -57.1 |
| bandwidth after trim, worst channel (kHz) | 70 to 130 | 86.0 | 84.2 | 83.3 | 88.1, 86.0, 86.4 |
| phase margin after trim, worst channel (deg) | at least 50 | 62.3 | 60.3 | 63.0 | 62.0, 59.9, 62.9 |
| detector gain at lock, model, worst channel (% of Icp) | | 94.9 | 95.7 | 92.7 | 97.5 at typical |
| lock time from a cold start (us) | at most 400 | 257.5 | 263.0 | 248.5 | 257.5, 260.5, 250.5 |
| jitter, 1 kHz to 1 MHz (ps rms), modulator's part | at most 1000 at typical | 372, 137 | 364, 160 | 507, 151 | 358, 331, 486 |
| FSK deviation error, worst bit (%) | at most 5 | 1.84 | 1.89 | 2.28 | 1.58, 1.33, 1.95 |
| count_errors, ten cycles | 0 | 0 | 0 | 0 | 0, 0, 0 |
| analog power in lock, ten cycles (mW) | at most 1.0 | 0.384 | 0.336 | 0.355 | 0.368, 0.321, 0.338 |
| model against the settling run (%) | at most 20 | 20.7 | 81.1 | 15.1 | 7.9, 7.3, 6.6 |
| LO frequency error in lock, settling run on the schematic's blocks (ppm) | at most 37 | 0.30 | 3.64 | 3.61 | 1.39, 3.45, 1.25 |

The retimer's delay misses the plan's 1.3 times pfdcp's schematic, and the rows that would hold it and the lag of zero net charge are not gated (`signoff/pending`). The DAC's charge against the detector's for the same time error (`qdac_detector_error_pct`) reads 9.7, 19.8 and 16.7%, also printed and not gated.

### The DAC under its own words

The model bench runs the DAC with `out` held at 0.85 V under the modulator's cancellation words, dither on, for 30 words at the TX channel of 27.120 MHz and 30 at its RX LO of 26.665 MHz, each window a reference period after the last, with the clock running at 54 MHz through two inverters. Every window is held against its word's charge from the windows after a settled cycle, interpolated between the words of that run (±1, ±4, ±8, ±16, +31, -32), and the row `qdac_sequence` takes the worst. From the tenth word of each run on, a least-squares line through zero gives each sign's charge per word, which the model takes as its DAC. At typical the worst windows are a word of +5 (2.7% short) and of +11 (2.5% short), and the windows at +1 and -1 lie within 1.7%.

The pfdcp bench probes the DAC at every corner with three full-scale windows of each sign after settled cycles (filter on `out`). At typical they read -207.1, -205.5 and -204.8 fC at +31 and 229.0, 230.4 and 230.8 fC at -32, The steering rails `vgn` and `vgp` move by at most 3.2 mV in a window and the unit gate lines by at most 1.5 mV, while the dump node `mid`, which only the dumped cells see, moves by up to 113 mV.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.71 V | 85 C | high |
| fast | ff | 1.89 V | -40 C | low |

## Summary

The summary gives the schematic's figures of revision b70d18e, as signed off before the block was drawn; the extracted block's figures are in the section above.

| Row | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| VCO cover, low end (MHz) | at most 53.0 | 27.05 | 22.27 | 31.78 | schematic, vco |
| VCO cover, high end (MHz) | at least 54.6 | 130.27 | 85.41 | 169.42 | schematic, vco |
| Least band overlap (%) | at least 10 | 66.1 | 27.9 | 70.4 | schematic, vco |
| Bandwidth after trim, worst channel (kHz) | 70 to 130 | 88.1 | 86.0 | 86.4 | model |
| Phase margin after trim, worst channel (deg) | at least 50 | 62.0 | 59.9 | 62.9 | model |
| Lock time from a cold start (us) | at most 400 | 257.5 | 260.5 | 250.5 | model, with the RTL sequencer's cycles |
| Integrated jitter at the LO, 1 kHz to 1 MHz (ps rms) | at most 1000, stretch 600 | 358 | 331 | 486 | model estimate |
| Reference spur at the LO (dBc) | at most -35 | -59.1 | -62.0 | -57.1 | schematic, pfdcp |
| LO duty cycle, 20 mismatch samples (%) | 48 to 52 | 50.00 to 50.33 | 50.05 to 50.43 | 49.96 to 50.14 | schematic, lobuf |
| FSK deviation error, worst of 208 bits (%) | at most 5 | 1.58 | 1.33 | 1.95 | model |
| Analog power in lock (mW) | at most 1.0, stretch 0.75 | 0.368 | 0.321 | 0.338 | schematic, loop (ten cycles) |
| LO frequency error in lock (ppm) | at most 37 | 1.39 | 3.45 | 1.25 | settling run and ten cycles, loop |
| Model against transistors (%) | at most 20 | 7.9 | 7.3 | 6.6 | loop and model |

The jitter is an estimate from device noise (ngspice `.noise` at the cycle's bias points) and simulated sensitivities (charge kicks into the ring), with the modulator's own sequence; ngspice's devices are silent in transient, so no noiseless run is quoted as random jitter. The specification states jitter and power at typical only. The flow stands in `signoff/pending`.

## Closed loop

The bench `loop` finds its codes at the corner as the logic does, by the sequencer's own decisions (`model/calibration.py`, the RTL's states, arithmetic and trim constant K = 2320) on counts of the transistor VCO. The tune control's low, middle and high forced voltages are read on vtune from its transistors in the same run. The band search counts 16 reference periods at the middle voltage (coarse bits, then fine bits, MSB first, with a last count of the neighbouring band), and the trim counts 64 at the low and at the high voltage; each count is the RTL's count of `lo_dig`, the floor of f_vco / 2 over the gate, with f_vco measured over 32 settled VCO cycles. A pump code outside 8 to 63 fails the bench as calibration failed. The gain between the forced voltages and a secant lock voltage set only the runs' starting state. It then runs two runs side by side, as the specification allows where the whole transistor loop would take over 30 minutes a corner. The channel is 27.12 MHz (N.F = 27 + 125829/2^20) with dither and cancellation on.

The settling run keeps the tristate detector with its reset delay, the pump, the DAC, the filter, the tune control and the bias on transistors. The VCO is an event-driven oscillator whose table of frequency against tune voltage is measured on the transistor VCO at the searched band, and the divide-by-two, the divider, the retimer and the window are event-driven in Verilog with delays measured on their transistor blocks at the corner. The modulator is the RTL. A 20 ns reference phase step starts the run from the predicted lock voltage, and the LO frequency is the least-squares fit over 45 to 65 us after the step, with its standard error from the residual's autocorrelation. A second run steps the fractional word by the default FSK deviation.

The ten cycles run every block on transistors with the modulator's RTL, started in lock with the filter at the lock voltage, the reference placed from the feedback edges that the modulator's words predict, and a 10 ns phase error. The deck keeps the trtol of 1 that its XSPICE parts set, with a 100 ps largest step. `freq_error_ppm` is the larger of the settling run's error and the error that the ten cycles' counts imply.

| Figure | typical | slow | fast | Before (641dfce) |
|---|---|---|---|---|
| forced low, middle, high (V) | 0.645, 0.846, 1.048 | 0.584, 0.804, 1.026 | 0.711, 0.888, 1.066 | |
| coarse_code, band_code | 1, 18 | 1, 28 | 0, 28 | the same |
| cal_trim_low_count, cal_trim_high_count | 823, 896 | 825, 889 | 826, 914 | |
| icp_code | 32 | 36 | 26 | 29, 35, 26 |
| kvco_mhz_per_v (between the forced voltages) | 11.41 | 9.10 | 15.45 | 11.38, 9.49, 12.92 near 0.85 V |
| vtune_start_v | 0.889 | 0.876 | 0.878 | 0.892, 0.883, 0.863 |
| cal_cpu_s | 39 | 39 | 65 | |
| freq_error_ppm (settling run, 45 to 65 us) | 1.39 | 3.45 | 1.25 | 0.75, 3.57, 1.63 |
| freq_offset_ppm | -1.39 | -3.45 | +1.25 | |
| freq_stderr_ppm | 2.12 | 2.06 | 2.54 | 1.85, 1.93, 2.27 |
| settling_cpu_s | 455 | 442 | 501 | 440, 441, 497 |
| count_errors (of 9 periods) | 0 | 0 | 0 | 0, 0, 0 |
| correction_right | 1 | 1 | 1 | 1, 1, 1 |
| first phase error, modulator removed (ns) | 10.90 | 10.94 | 10.65 | 11.29, 11.55, 7.88 |
| mean phase error at the end (ns) | 3.20 | 3.20 | 2.83 | 3.70, 3.36, 1.34 |
| net charge, modulator removed (fC) | 170.7 | 187.1 | 123.9 | 180.1, 191.1, 49.6 |
| VCO period, least to greatest (ns) | 18.31 to 18.62 | 18.32 to 18.46 | 18.29 to 18.74 | |
| tune voltage, least to greatest (V) | 0.865 to 0.915 | 0.853 to 0.903 | 0.856 to 0.904 | |
| power_mw (last four cycles) | 0.368 | 0.321 | 0.338 | 0.365, 0.320, 0.338 |
| cycles_cpu_s | 1232 | 1270 | 1337 | 1263, 1300, 1366 |
| model_error_pct (phase step; FSK step) | 7.9 (0.5; 7.9) | 7.3 (0.7; 7.3) | 6.6 (0.8; 6.6) | 12.4, 13.7, 17.5, against the model's own peak |
| FSK step's peak, model and run (ns) | 0.823, 0.795 | 0.861, 0.837 | 0.767, 0.770 | |
| agreement_cpu_s | 252 | 239 | 241 | 257, 254, 275 |
| cpu_s of the bench | 1982 | 1994 | 2148 | 1975, 2008, 2154 |

The pump code rose by three codes at typical and one at slow against the earlier bench's, which raises the pump current and the power at typical by 0.8%. The model agreement is now taken against the transistors' response to the FSK step (the run less the model's prediction without the step, from the same state), not the model's own. With that size alone it read 17.3%, 11.3% and 21.6% in the CI run of revision bf315c1, over its limit at fast. Read cycle by cycle, the whole of that was in the few cycles whose feedback edge carries the modulator's largest positive error, where the model took the VCO period at the feedback edge and the run the mean of the eight clock periods before it, which the pump's up pulse makes about 1% apart. The model now takes the same mean (the note on the model agreement's VCO period), and the row reads 7.9%, 7.3% and 6.6%.

Every divider period of the ten cycles held exactly the modulator's word (27, 27, 28, 26, 28, 26, 29, 25, 28). The settling run's divider is behavioural and counts exactly by construction, so the transistor divider's count is judged by the ten cycles and by the mmd bench. The settling run rerun at a quarter of its step at typical (`make settling-quarter`, outside CI) moved the frequency offset by 0.32 ppm and both phase traces by less than 2%. The ten cycles at a quarter of the 100 ps step (`make loop-quarter`, outside CI) were run again at the sequencer's codes and start states at every corner (revisions bf315c1 at typical and slow and b70d18e at fast, the same deck; schematic, development runs): every count was the same, the net charge 0.80%, 1.03% and 0.67% apart, within the 2% that a charge figure needs, and the power within 0.06%. On the earlier start (revision 2ed960e) the fast corner's net charge, then only about 50 fC, had been 4.66% apart (the note on the loop's run time). ngspice reports "time reversal" at some of d_cosim's output edges in the settling decks (16 to 59 a deck, the largest 1.95 ns); the bench checks every divider count, window and DAC word against the bit-exact model and fails on any difference or on a reversal longer than half a VCO period.

The model is compared with the settling run on the detector phase with the modulator's displacement removed: the cycle-by-cycle model starts from the run's own tune voltage, phase, pump code and band, takes the run's own fraction words and VCO table, and measures its detector curve at the run's pump code in the same bench run. The detector curve is measured as the loop drives it: out to the modulator's 30 ns, each pulse with the DAC word that cancels it in the window after it, and its correction leaves out the pump's and the DAC's DC charge, which the model adds itself. In the CI run of revision b70d18e the phase step agrees within 0.8% of its 20 ns at every corner (0.5%, 0.7% and 0.8%), and the FSK step's largest difference is 7.9%, 7.3% and 6.6% of the transistors' response to the step (0.80, 0.84 and 0.77 ns), 0.05 to 0.06 ns at every corner. Both sides turn the modulator's carried error into time at the mean of the eight VCO periods before the feedback edge. The CI run of revision 75ddaff, against the model's own response and with the period at the edge in the model, read 12.4%, 13.7% and 17.5%. The same curve at a quarter of every step moved the figure at fast by one point (18.5% against 17.5% under the former size, a development run; the note on the model's FSK step).

The plots are the bench's own, from the CI run's typical and slow corners (schematic).

![ten reference cycles at typical](plots/lock_typical.png)

![ten reference cycles at slow](plots/lock_slow.png)

## VCO

Bench `vco` (cells bias and vco). Each of the 4 coarse ranges and 32 bands is measured at 0.70 and 1.00 V, the window of settled tune voltage. The bias current reaches the coarse mirrors through a 1.3 kHz filter of res_high_po and MIM capacitance, which a switch bypasses for about 8 us after `en` rises, and the tune transconductor has its own mirrors, so the tune path carries no filter.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| cover_low_mhz | 27.05 | 22.27 | 31.78 | at most 53.0 |
| cover_high_mhz | 130.27 | 85.41 | 169.42 | at least 54.6 |
| band_overlap_pct | 66.1 | 27.9 | 70.4 | at least 10 |
| band_step_pct (largest near the range) | 2.34 | 2.71 | 2.68 | plan: 2.5 |
| kvco_mhz_per_v (band nearest 53.8 MHz) | 11.50 | 9.39 | 14.55 | plan: 9 to 13 |
| power_uw (vco and bias, searched band) | 259.0 | 217.5 | 228.7 | plan: 300 |
| band kept by the search (coarse, band) | 1, 18 | 1, 28 | 0, 28 | |

The VCO's figures at the four crossings are in the last section. At slow_hot_low_rc the bench's least band overlap reads -7.2%, which a count over more cycles puts at 15.5% (the note on the VCO count after enable).

## Phase-domain model

Bench `model` (every block). It measures the VCO surface against coarse range, band and tune voltage, the pump and DAC currents against code and output voltage, the detector's charge against phase with the DAC word zero and pulses a reference period apart (a sweep near zero phase and, in a run of its own, the longer offsets out to 38 ns, short pulses at a step of at most 10 ps), the DAC's window charge at words from -32 to +31 in a run of its own with a settled cycle before each window, the DAC under the modulator's own words at a TX and an RX channel, from which the model takes each sign's charge per word, the divider, retimer and window delays, the filter with its parasitics, the forced voltages and precharge time, and noise from `.noise` with the VCO's impulse sensitivity from 24 charge kicks. It then runs the logic's calibration, the cycle-by-cycle loop with the bit-exact modulator and cancellation, and the noise integration, on every channel in TX (26.957 to 27.283 MHz) and RX (455 kHz below).

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| bandwidth_khz (worst channel; greatest) | 88.1; 90.1 | 86.0; 88.4 | 86.4; 90.8 | 70 to 130 |
| phase_margin_deg | 62.0 | 59.9 | 62.9 | at least 50 |
| trim_error_pct | +0.98 | -3.19 | +2.48 | plan: 8 |
| lock_time_us (from the RTL sequencer's cycles) | 257.5 | 260.5 | 250.5 | at most 400 |
| fsk_error_pct (208 bits at 4.8 kbit/s) | 1.58 | 1.33 | 1.95 | at most 5 |
| vtune_min_v, vtune_max_v | 0.763, 0.910 | 0.739, 0.905 | 0.815, 0.970 | 0.70 to 1.00 |
| jitter_ps | 358 | 331 | 486 | at most 1000 at typical |
| modulator and dither after cancellation (ps) | 128 | 118 | 140 | |
| VCO stages (ps) | 209 | 203 | 289 | |
| VCO starve lines (ps) | 258 | 230 | 362 | |
| pump and DAC, at the trimmed code (ps) | 43 | 44 | 44 | |
| detector's edges (ps) | 0.22 | 0.33 | 0.19 | |
| retimer's edges (ps) | 0.27 | 0.45 | 0.19 | |
| filter resistors (ps) | 11 | 11 | 12 | |
| pd_gain_small_pct | 89.7 | 91.9 | 85.7 | |
| dac_unit_ratio (DAC unit over Icp/32) | 1.011 | 1.010 | 1.013 | |
| cpu_s | 596 | 593 | 646 | |

The model bench also prints the detector's and the DAC's rows from the same runs: the gain near zero phase, the same sweep's fitted cycles run again at a quarter of the step (every cycle of the sweep is held at the finer step, in a run beside the sweep), the same sweep in the reverse order of offsets (`pd_gain_order`, within 2 points), the DAC's gain error at the gain row's words at both steps, and each word's DAC charge against the detector's charge for the same time error (`qdac_detector_error_pct`). Every run of the detector and the DAC starts with four settled cycles, because on the extraction the operating point's start still moved the charge of the next three cycles (the note on the reverse-order sweep's start).

The lock time now counts the sequencer's reference cycles state by state as the RTL runs them (start, settling, gate, drain and decision of each count, the division, the pick, edge and trim states, and the neighbour count only where the RTL makes it), so it rose by 32.5, 28.5 and 34.5 us against the earlier model's 225, 232 and 216 us; the logic bench checks each cold start's calibration time against the model's within two cycles. Calibration takes 353 reference cycles without the neighbour count and 376 with it. The jitter adds the detector's and the retimer's edge noise, each node's device noise over the window from its driver's crossing to its own, frozen at its crossing (the note on the model's edge noise): under half a picosecond each, because the edges are fast and the loop passes their timing noise only within its bandwidth. The pump's and the DAC's noise is now taken at the trimmed code (31, 35 and 26 on the default channel) rather than at 32, which moved that source from 44, 40 and 52 ps to 43, 44 and 44 ps.

The trim constant K = 2320 of the logic puts the trimmed loop near 90 kHz with the measured filter. The plot below is the bench's own, from the typical corner of the CI run of revision bf315c1 (model); the run of b70d18e gave the same figures.

![phase noise by source at typical](plots/phase_noise.png)

## LO divider and buffer

Bench `lobuf`, 20 mismatch samples a corner, clock at 54.6 MHz, 200 fF on `lo`. The divide-by-two is a clocked-inverter flop with its own sharpened, non-overlapping clock phases. Every sample is run at a 300 ps step and again at 75 ps.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| duty_pct (300 ps step) | 50.00 to 50.33 | 50.05 to 50.43 | 49.96 to 50.14 | 48 to 52 |
| duty_pct (75 ps step) | 50.05 to 50.23 | 50.06 to 50.31 | 49.95 to 50.27 | |
| power_uw with the load | 30.7 to 31.1 | 27.9 to 28.2 | 33.6 to 33.9 | plan: 90 |

## Multi-modulus divider and retimer

Bench `mmd` (cells mmd and pfd). The divider is clocked from a replica of the VCO's output stage through 3 kOhm, its words change through kit buffers after each feedback edge, and `out` drives the pfd with its retimer and window. The words step through every ratio from 23 to 31 and the modulator's largest steps, and every period is counted at the loop's 0.37 ns step and again at 0.0925 ns.

| Figure | typical | slow | fast |
|---|---|---|---|
| ratio_errors (22 periods) | 0 | 0 | 0 |
| out_delay_ns (quarter step) | 2.35 | 3.13 | 1.80 |
| fb_delay_ns (quarter step) | 0.97 | 1.30 | 0.71 |
| window_ns | 36.56 | 36.53 | 36.56 |
| race margins, mmd (ps) | 265, 191 | 278, 262 | 117, 145 |
| race margins, pfd (ps) | 348, 344 | 472, 441 | 246, 236 |
| power_uw (mmd; pfd) | 19.3; 14.3 | 17.6; 13.1 | 21.0; 15.7 |
| cpu_s | 487 | 459 | 484 |

The race margins are the time from the master being shut to the first change at its input, and from the slave being shut to the first change at the master's node. The bench was also run by hand at ss with 1.71 V and -40 C and at ff with 1.71 V and 85 C, with no wrong count (the mmd block document). `make mmd-long` adds the modulator's own sequence and counted 78 periods right at typical.

## Detector, pump and DAC

Bench `pfdcp` (cells bias, pfdcp, lf, vco and tunectl, whose forced voltages the calibration reads) measures the pump's currents and mismatch, the detector's timing, the zero of net charge by a search of four cycles of its own, the calibration on the transistor VCO, the DAC's power, the probe of the DAC's lines and the locked spur, and holds the retimer's delay and the zero of net charge against pfdcp's schematic at the same corner. The detector sweep and the DAC's per-word runs, which the table below also gives, now run in the model bench. The table below is the schematic's, from revision b70d18e, when the sweep's pulses came 167 ns apart; the extracted block's figures, with the pulses a reference period apart, are in the section Extracted block. The detector's reset delay lets both pump halves settle before reset, so the charge slope near zero phase is close to Icp. The pump's units keep their gates on their mirror lines and are switched at their drains, so both halves deliver their charge in the first reference cycle after `en` rises or the code changes (the note on the pump's sink after enable). Where the zero of net charge lies less than 200 ps inside an end of the sweep, the bench sweeps again centred on it. The DAC's source cells dump into its sink cells through an inner node, so it draws little standing current. The DAC's gain row takes its charge per code from a run of its own, each window after a settled cycle with the word zero, which the model bench runs as well, and a probe of its lines over three full-scale windows of each sign gives the block's memory (section Extracted block).

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| pd_gain_pct (within 200 ps of zero net charge, steps of 8 ps) | 91.7 | 93.8 | 90.9 | at least 80 |
| pd_gain_pct at a quarter of the step | 91.7 | 94.2 | 90.8 | within 2 |
| zero net charge at a feedback lag of (ps) | 376 | 440 | 298 | |
| reset_delay_ns | 2.61 | 3.42 | 1.93 | |
| qdac_gain_error_pct | 3.18 | 3.21 | 3.43 | at most 10 |
| qdac_power_uw | 16.8 | 15.6 | 17.9 | at most 20 at typical |
| cp_mismatch_pct at code 8 (out 0.45 to 1.25 V, 1.71 V) | -0.71 | -0.85 | -0.79 | |
| cp_mismatch_pct at code 32 | 0.55 | 0.26 | 1.06 | |
| cp_mismatch_pct at code 63 | 1.28 | 0.78 | 2.45 | |
| cp_mismatch_pct, worst of the three codes | 1.28 | -0.85 | 2.45 | plan: 3 |
| icp_ua (code 32, 0.85 V) | 6.21 | 6.08 | 6.26 | plan: 6.4 |
| ripple_uv at 2 MHz on vtune | 778 | 697 | 721 | |
| kvco_mhz_per_v (calibrated band, between the forced voltages) | 11.41 | 9.10 | 15.45 | |
| ref_spur_dbc at the LO | -59.1 | -62.0 | -57.1 | at most -35 |
| power_uw (pfdcp) | 63.7 | 58.7 | 67.8 | plan: 110 |
| devices in pfd, cp and qdac | 500 | 500 | 500 | |
| cpu_s | 459 | 475 | 479 | |

The pump's mismatch is swept from 0.45 to 1.25 V at the low supply at codes 8, 32 and 63; the worst lies at code 63, 2.45% at fast, with least cascode headroom, and is inside the plan's 3% at every code and corner. The bench now takes the VCO gain and the pump code from the sequencer's calibration on the transistor VCO at the tune control's forced voltages, as the loop bench does, so its VCO gain is the secant between the forced low and high voltages on the calibrated band (11.41, 9.10 and 15.45 MHz/V, against 11.38, 9.49 and 12.92 near 0.85 V before), and its spur run takes the calibrated pump code (32, 36 and 26, against 29, 35 and 26). With them the ripple and the spur moved: -59.1, -62.0 and -57.1 dBc against -59.9, -61.9 and -58.7.

The spur run drives the detector in lock with the feedback lagging by plus and minus the modulator's rms error in turn and the DAC word that cancels it, because a steady word would miss the pulse-and-cancellation doublet that sets the ripple. The spur is the narrow-band FM sideband of the 2 MHz ripple on the tune voltage with the VCO gain measured at the corner, 6 dB lower at the LO. It is met on the schematic, and on the extracted block at -62.1, -66.1 and -61.2 dBc in revision 1268e06 and -60.9, -66.1 and -61.2 dBc in revision b7b703b (section Extracted block).

### Layout

![pfdcp layout](plots/pfdcp_layout.png)

The detector, pump and DAC are drawn in Magic from the kit's device generators by one script, `layout/pfdcp.tcl` (`make layout` writes `build/gds/pfdcp.gds`; `make layout-plot` the picture above). Four parts stand side by side on shared vdd and vss rails: the retiming flop and window logic, the detector, the pump and the DAC. The retiming flop, whose master and slave halves stand in two rows, and the detector sit under a metal3 routing channel that joins the parts' pins, with metal3 straps down to the rails. The pump's current sources are one pfet array of 77 units of 4/2 um and its sinks one nfet array of 68 units of 1/2 um, each binary weight common-centroid about the array's centre with a dummy at each end of every row, inside an nsubdiff and a psubdiff guard ring. The DAC's source and sink cells are two rows of units, common-centroid by bit with end dummies. The MIM capacitors sit over the arrays and the bias rows. The same drawing less the retiming flop is also written as `pfdcp_core`, which the loop's settling run simulates because its stand-ins replace the retimer.

| Figure (`signoff run signoff/pfdcp.toml` in the CI run of revision 54abf08) | pfdcp |
|---|---|
| area (um2) | 60093 (the bounding box) |
| wiring capacitance, all nets (fF) | 5516 |
| DRC (KLayout deck and Magic's full rules) | 0 errors |
| LVS against the schematic less its wire estimates | match |

Extracted wire capacitance of the nets that move the circuit most, in fF (capacitance only, from the same extraction; the first drawing's in the middle column). The first drawing ran four to ten times the schematic's estimates, and its couplings of upb into the pump's steering rail vgp (7.1 fF) and of the pump output into the DAC's mid node (52 fF) displaced the rail and the output in the detector sweep (note pfdcp-sweep-steering-rail). The redrawing put the pump's steering drivers under the detector's lines, shielded complementary lines and bias rails with vss lines, and took out and win off mid and the DAC's rails.

| Net | schematic estimate | first drawing | drawn |
|---|---|---|---|
| up, upb, dn, dnb | 3 | 22 to 26 | 12.6 to 14.8 |
| steering gates guo, gud (pump) | 2 | 9.8, 10.1 | 2.7, 3.8 |
| steering sources yp, yn (pump) | 5 | 21.3, 20.8 | 17.0, 11.2 |
| out (pump and DAC output) | 7 | 173 | 74 |
| win | 5 | 75 | 47 |
| fbb, fbd | 2 | 14.3, 15.8 | 10.7, 9.4 |
| retimer phases mp, mn, sn, sp | 4 | 14.9 to 18.8 | 15.3, 12.5, 11.7, 10.7 |
| detector reset rst | none | 14.9 | 12.5 |

The retimer's rows of revision 7dca80b give its figures in the table: the slave phases sn and sp, which the clk to fb path crosses, fell by about a third from 17.1 and 15.7 fF, and the master phases by about a seventh, since each phase still reaches four gates through a wire across the row's channel. The clk to fb delay fell by 11% at every corner and stands at 1.65 times the schematic's (the note on the retimer's rows, which also names the pump's up steering gate and the detector's reference buffer as the causes of the lag of zero net charge). The up steering gate guo now runs as one straight wire across the channel between the pump's nmos and pmos rows, off the up line, which brings the zero of net charge within 150 ps of the schematic's at every corner (the note on the pump's up steering gate). The planted layout fault (a via left out of the detector's dn output, `tests/faults/pfdcp_missing_via.patch`) is caught by LVS.

## Loop filter

Bench `lf` (cells bias, lf, tunectl and vco) drives an AC current into the pump node of the filter in place, with the tune control in lock and the VCO's tune gate on its output and the pump's and DAC's junctions as 26 fF, and prints the input impedance at 10 kHz, 90 kHz (the trimmed unity-gain frequency) and 1 MHz. The row `filter_impedance` holds the impedance at 90 kHz between 175 and 257 kOhm: the plan's filter (R2 230 kOhm, C1 46 pF, C2 1 pF, R3 130 kOhm, C3 1 pF) gives 184 to 245 kOhm at the kit's extremes of res_high_po and cap_mim_m3_1, widened by 5% for the loads. The planted filter fault, the zero resistor at half its length, reads at most 128 kOhm.

| Figure (development runs, schematic) | typical | slow | fast | Limit |
|---|---|---|---|---|
| z_90khz_kohm | 215.3 | 238.4 | 189.3 | 175 to 257 |
| z_90khz_kohm with `tests/faults/lf_zero_half.patch` | 115.3 | 127.8 | 102.9 | |

## Tune control

Bench `tunectl` (cells bias, tunectl, lf). The middle voltage comes from a divider of the supply, so it stays within the settled tune window at every corner, and the low and high voltages sit 16 unit currents times the forcing resistor below and above it.

| Figure | typical | slow | fast |
|---|---|---|---|
| vlo_v | 0.645 | 0.584 | 0.711 |
| vmid_v | 0.846 | 0.804 | 0.888 |
| vhi_v | 1.048 | 1.026 | 1.066 |
| step_error_pct | +0.14 | -0.06 | +0.39 |
| precharge_us (fin and fout) | 1.22 | 1.39 | 1.09 |
| precharge_zero_us (the C1 node) | 48.0 | 60.6 | 36.9 |
| power_lock_nw | 2.7 | 7.2 | 0.46 |

The filter's zero node charges only through R2, so the sequencer holds `pchg` through band search and trim.

## Logic

Bench `logic` (no corner). The logic is described in `doc/blocks/logic.md`. Its self-checking bench (cocotb on Icarus) closes the logic's loops around the phase-domain model with the plant measured at typical, slow and fast in the same run, and its reset test fails on any unknown output after reset. Yosys with read_slang maps the logic to sky130hd.

| Figure | Value | Limit |
|---|---|---|
| failures (40 cases) | 0 | 0 |
| reset_unknowns | 0 | 0 |
| cells (sky130hd, no latch) | 2932 | |
| calibration done after enable (reference cycles) | 353, or 376 with the neighbour count | |
| locked after reset (us) | 339 to 352 | |
| lost lock after the LO is held 0.5% off (cycles) | 306 at every corner | at most 512 |
| lost lock after the reference stops for ten cycles | 60 at every corner | at most 74 |
| a loop that never locks: failed after enable | 1730, after two calibrations | at most 1824 |
| an LO that stops in the search: failed after the stop | 180 | at most 200 |
| cpu_s | 612 | |

The cases are cold start at every corner, the edges of the band in TX and RX, TX/RX switches, FSK data, a locked loop held for 1 ms with dither and cancellation (lost lock never asserted), a target below band 0 and above band 31, a first count above 255, a steady 0.5% frequency error that must never show lock, loss of lock with recalibration and relock (the LO held 0.5% off, and the reference stopped for ten cycles), a loop that never locks (the lock time-out, one retry, then calibration failed and the analog blocks off), an LO that stops during the band search (the count's time-out, calibration failed, everything off), and a count that restarts from zero once the LO resumes. Every lock case checks the band, the pump code against the RTL's formula and the model's calibration of the same plant, the settled tune voltage, and, from a cold start, the calibration time against the model's. The pump codes found were 31 at typical, 35 to 36 at slow and 26 to 27 at fast, each within a code of the model's, and the settled tune voltages 0.739 to 0.958 V. With `tests/faults/lock_lost_low.patch` (lost lock tied low) applied to a copy, the loss cases fail (`tests/test_lock_lost_fault.py`).

## Bias

Bench `bias` (by hand, no row): ib_cp 2.014 uA, ib_vco 4.002 uA, ib_tune 1.007 uA at typical, 4.51 uW of its own, and a start-up within 9.5 us of a 10 us supply ramp at every corner and crossing.

## Crossings

Each block's bench is run once outside CI at the four crossings that the specification's ranges allow. `make crossings` runs `benches/crossings.py` for the vco, lobuf, pfdcp and tunectl benches. For each crossing the script writes a header from the kit's corner files with mismatch off (so lobuf runs once, not 20 samples), sets the variables that signoff gives a command bench, runs the bench's own command, and collects the figures it prints.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_rc | ss | 1.71 V | -40 C | high |
| fast_hot_low_rc | ff | 1.71 V | 85 C | low |
| fast_cold_high_rc | ff | 1.89 V | -40 C | high |
| slow_hot_low_rc | ss | 1.71 V | 85 C | low |

The vco, lobuf and tunectl figures below come from one run of the script for each bench (two crossings at a time, as `make crossings JOBS=2` runs it) on the schematic circuits of revision cbdec55, whose analog netlists are those of c53f271. The pfdcp figures come from a later run of the script on the circuits and bench of revision a3aca07 (schematic). The mmd row is from the earlier hand-made run at ss with 1.71 V and -40 C and at ff with 1.71 V and 85 C, which are the first two crossings for a block without kit resistors or capacitors. For such a block the last two crossings are the CI corners fast and slow, where ratio_errors is 0. A figure marked "not met" misses its row.

| Bench, figure | Limit | slow_cold_high_rc | fast_hot_low_rc | fast_cold_high_rc | slow_hot_low_rc |
|---|---|---|---|---|---|
| vco, cover_low_mhz | at most 53.0 | 14.53 | 44.08 | 16.11 | 42.51 |
| vco, cover_high_mhz | at least 54.6 | 85.57 | 140.9 | 102.4 | 95.62 |
| vco, band_overlap_pct | at least 10 | 57.2 | 67.4 | 71.8 | -7.2, not met |
| vco, band_step_pct | plan: 2.5 | 3.18 | 1.76 | 2.56 | 2.97 |
| vco, kvco_mhz_per_v | plan: 9 to 13 | 13.03 | 9.24 | 17.44 | 7.68 |
| vco, band kept (coarse, band) | | 2, 27 | 0, 12 | 2, 20 | 0, 14 |
| vco, power_uw | plan: 300 | 201.9 | 249.8 | 288.2 | 228.1 |
| lobuf, duty_pct (300 ps step) | 48 to 52 | 50.27 | 50.22 | 49.99 | 50.09 |
| lobuf, duty_pct (75 ps step) | | 50.16 | 50.09 | 50.11 | 50.16 |
| lobuf, power_uw with the load | plan: 90 | 27.3 | 29.4 | 33.6 | 28.0 |
| mmd, ratio_errors (both steps) | 0 | 0 | 0 | not run | not run |
| pfdcp, cp_mismatch_pct | plan: 3 | 0.46 | 0.63 | 1.99 | -0.22 |
| pfdcp, icp_ua (code 32, 0.85 V) | plan: 6.4 | 4.47 | 8.24 | 4.13 | 9.61 |
| pfdcp, pd_gain_pct | at least 80 | 65.9, not met | 98.1 | 82.3 | 91.1 |
| pfdcp, pd_gain_step_change_pct | at most 2 | 0.005 | 0.007 | 0.08 | 1.15 |
| pfdcp, pd_zero_ps | | 529 | 346 | 173 | 303 |
| pfdcp, qdac_gain_error_pct | at most 10 | 4.52 | 3.08 | 2.75 | 3.89 |
| pfdcp, qdac_power_uw | at most 20 at typical | 11.5 | 21.6 | 11.9 | 24.4 |
| pfdcp, ref_spur_dbc | at most -35 | -64.3 | -55.9 | -66.7 | -54.6 |
| tunectl, vmid_v | 0.70 to 1.00 | 0.804 | 0.804 | 0.889 | 0.803 |
| tunectl, vlo_v, vhi_v | | 0.651, 0.960 | 0.562, 1.046 | 0.730, 1.047 | 0.546, 1.065 |
| tunectl, step_error_pct | | -1.40 | +0.39 | +1.00 | -0.93 |
| tunectl, precharge_zero_us | | 57.8 | 38.1 | 62.4 | 35.8 |
| tunectl, power_lock_nw | | 0.002 | 507.6 | 0.46 | 7.2 |
| CPU time (s): vco, lobuf, pfdcp, tunectl | | 110, 8, 515, 5 | 96, 9, 338, 4 | 126, 9, 510, 5 | 84, 8, 564, 4 |

The VCO's least band overlap is not met at slow_hot_low_rc, where bands 1 and 2 of coarse range 1 leave a gap of 0.05 MHz near 54.3 MHz. On that range each band tunes only 1.3 to 1.5% over the window, no more than the step between bands there. The bench counts two VCO cycles a point, and a recount of coarse range 1, bands 0 to 3, over 16 cycles at the same crossing (the bench's own sweep code, run once outside the bench) gave an overlap of 15.5% for the same pair. The band search keeps coarse range 0 at this crossing, where the least overlap near the range is 32.9%. The fine step is above the plan's 2.5% at three crossings and the VCO gain is outside the plan's 9 to 13 MHz/V at three, neither of which is a limit.

In that revision the pump's units are switched at their drains (see the note on the pump's sink after enable), and the bench's sweep follows its zero of net charge (see the note on the pfdcp sweep). At three crossings the zero lay near an end of the first sweep, and the bench swept again 178 ps later at slow_cold_high_rc, 144 ps earlier at fast_cold_high_rc and 147 ps earlier at slow_hot_low_rc. The first run, on the earlier pump with the fixed sweep, stopped at those three crossings.

The detector and pump's gain near zero phase misses its 80% at slow_cold_high_rc (65.9% of Icp, 65.9% again at a quarter of the step). There the pump current at code 32 is 4.47 uA and the detector's reset lasts 3.2 ns, and the zero of net charge lies 529 ps after the point where up and dn rise together. The row holds at the three CI corners and at the other three crossings. At fast_hot_low_rc and slow_hot_low_rc the DAC draws 21.6 and 24.4 uW, above the 20 uW that holds at typical only.

The tune control's middle voltage stays inside the settled tune window at every crossing, and the duty cycle at the LO is met at every crossing.

## CPU time

CI's run on revision b70d18e took 38.4 minutes of wall time and 238.1 CPU minutes of user and 3.2 of system time by `.ci/run`'s own count on 8 cores, with one development simulation (the ten cycles' quarter-step check at slow) sharing the machine for its first twelve minutes. The specification's rows took 30.3 minutes and the three faults 6.2 (the vco bank swap, the DAC sign caught by the jitter row at typical, and the lock detector edge). The loop bench starts first and runs at normal priority, while every other bench runs at nice 10. The loop bench took 21.9 to 24.0 minutes of wall time and 33 to 36 CPU minutes a corner, of which the ten cycles took 20.5 to 22.3. The CPU total is over the 200 minutes that keep CI within 120 minutes on a two-core machine, and the wall time over the specification's aim of 30; both stand in `signoff/pending`. The note on CI's CPU budget splits the time by bench, with the run of revision bf315c1 on a slow day (55.1 minutes).
