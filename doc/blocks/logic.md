# logic

The logic holds the register block, the start-up sequencer with band search and pump trim, the lock detector, and the MASH 1-1-1 modulator. It is synthesisable SystemVerilog in `rtl/`, listed in `rtl/logic.f`, with `needlo_logic` as its top. It has three clock domains. The registers, the sequencer and the lock detector run on `ref_clk` (2 MHz). The counter that measures the VCO runs on `lo_dig`. The modulator and the feedback count of the lock detector run on `fb`, which is not related to `ref_clk` until the loop locks.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | input | 2 MHz reference |
| lo_dig | input | LO from lobuf, counted by the calibration |
| fb | input | retimed feedback from pfd, clocks the modulator |
| rst_n | input | asynchronous reset, low active |
| address[2:0], write_data[24:0], write | input | host port, sampled on the rising edge of ref_clk |
| read_data[24:0] | output | register at `address`, combinational |
| data | input | transmit data, synchronised to ref_clk |
| en | output | enable of bias, vco, cp and qdac |
| pump_en | output | high while the loop is closed. The analog core has no input for it, and cp and qdac run whenever `en` is high |
| coarse[1:0], band[4:0] | output | VCO coarse range and capacitor band |
| icp[5:0] | output | pump code |
| frc_lo, frc_mid, frc_hi, pchg | output | tunectl controls |
| p[3:0], q[5:0] | output | divider word (ratio 16 + p) and signed DAC word, from the modulator |
| locked | output | lock detector |

## Registers

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | channel | 25 | 27 + 125829 LSB (27.12 MHz) | TX carrier as N.F = 2 f / 2 MHz, 5 integer and 20 fraction bits |
| 1 | mode | 1 | 0 | 0 receive, 1 transmit |
| 2 | deviation | 16 | 10486 | FSK deviation in fraction LSB (10.0 kHz at the LO) |
| 3 | if_offset | 20 | 477102 | receive offset in fraction LSB (455 kHz at the LO) |
| 4 | control | 6 | 0 | see below |
| 5 | band | 7 | 0x50 | coarse range (bits 6 and 5) and fine band, written by the band search, writable while held |
| 6 | icp | 6 | 32 | pump code, written by the trim, writable while held |
| 7 | status | 4 | 0 | see below, read only except for bit 1 |

| control bit | Name | Meaning |
|---|---|---|
| 0 | enable | starts the sequence on a rising edge, turns every analog block off when low |
| 1 | start | a write with this bit set restarts calibration; it always reads 0 |
| 2 | hold band | skip the band search and use the band register |
| 3 | hold pump code | skip the trim and use the icp register |
| 4 | dither enable | the modulator's dither |
| 5 | cancellation enable | the DAC word q; q is 0 while this is low |

| status bit | Name | Meaning |
|---|---|---|
| 0 | locked | the lock detector's output |
| 1 | lost lock | set on a loss of lock, cleared by writing status with this bit set or by clearing enable |
| 2 | calibration done | the loop is closed with calibrated codes |
| 3 | calibration failed | the band search or the trim found no usable result; the loop stays open |

## Frequency word

The modulator's word is channel minus if_offset in receive. In transmit it is channel plus deviation while `data` is high and channel minus deviation while it is low, so the transmit LO is the carrier plus or minus 10 kHz by default. A change of mode or data steps the fractional word and nothing else, and the modulator's accumulators are never cleared by it, so FSK is continuous in phase.

## Sequence

A rising edge of enable, a write of start, or a loss of lock starts the sequence below. Times are from the reference counts. A count takes three or four cycles more than its window while its done flag crosses back to `ref_clk`.

| Step | Controls | Cycles | Time |
|---|---|---|---|
| bias start | en, pchg, frc_mid | 20 | 10 us |
| coarse bits 1 and 0 at fine band 16 | pchg, frc_mid | 2 × (2 settle + 16 count) | 18 us |
| fine bits 4 to 0 | pchg, frc_mid | 5 × (2 + 16) | 45 us |
| neighbouring band, when not counted already | pchg, frc_mid | 2 + 16 | 9 us |
| edge band at the extreme voltage, band 0 or 31 only | pchg, frc_lo or frc_hi | 8 + 16 | 12 us |
| trim, low and high forced voltages | pchg, frc_lo then frc_hi | 2 × (8 + 64) | 72 us |
| pump code division | pchg | 14 | 7 us |
| close the loop, start modulator and cancellation | pump_en | | |

The band search compares each count of `lo_dig` over 16 reference periods with the target count, which is 8 times the midpoint between the channel's TX and RX ratio, 8 × channel − 4 × if_offset, kept to a sixteenth of a count. A bit is kept while the count is at or below the target, because a higher code gives a higher frequency. After the last fine bit the bands on either side of the target are both counted (one of them usually was already), and the one whose count is nearer the target is kept. When the result is fine band 0, it is counted again at frc_lo and calibration fails if that count is still above the target. Band 31 is counted at frc_hi and fails if the count is still below the target.

The trim counts 64 reference periods at frc_lo and at frc_hi and sets

icp = K / (count_high − count_low), rounded, with K = 2320.

The forced step is 32 × I_unit × R_force, and the unity-gain frequency is icp × I_unit × R2 × KVCO / (2π N), so icp × (count_high − count_low) = 2π N × fc × 512 us × R_force / R2. K is that product for N = 27.12 (the reset channel), fc = 90 kHz and R_force / R2 = 62.5 kΩ / 230 kΩ. I_unit and KVCO cancel, and the resistor ratio holds over the corners because both are res_high_po. A count difference of zero or less, or a code outside 8 to 63, fails calibration.

pchg stays high from enable through the band search and the trim. The zero node of the filter charges only through R2 and needs up to 63 us, so the loop is not closed before pchg has been high for 140 cycles (70 us), which matters only when both the band and the pump code are held. cp and qdac take `en`, so the pump drives `fin` against the precharge buffer through the search and trim, and the filter is not at the middle voltage when the loop closes. When the loop closes, pchg and the forced voltages fall, pump_en rises, and the modulator leaves reset once it has taken the frequency word.

Every analog control (`en`, `pump_en`, `pchg`, `frc_lo`, `frc_mid`, `frc_hi`) and the loop's closed flag is a register loaded from the next state on the edge that changes the state, so the change from low to high forcing can't pulse a third output and no forcing outlasts the closing.

Once the loop is closed, the sequencer counts reference cycles while the lock detector's `locked` is low. After eight detector windows (512 cycles) without lock it recalibrates once, and after a second such time-out it sets calibration failed. The detector needs five windows to lock, so three are left at slow. A lock clears the retry, so a later loss of lock again gets a recalibration and one retry.

The LO counter's drain gives up 16 reference cycles after the gate closes, answers a count of zero and clears the `lo_dig` side's flops for one reference cycle, so a VCO that stops inside a count can't hang the sequence, and a count after `lo_dig` resumes starts from zero. A normal drain takes three cycles. A count of zero fails calibration in every state but held codes; with both codes held no count runs, and the lock time-out ends the sequence.

A failed calibration switches the analog blocks off (`en` low), with the pump off, no voltage forced and the precharge released, and waits for a write of start or for enable to fall.

The band search and the trim set the codes for the temperature and supply at which they run, and one band does not span the whole temperature range. When the temperature may have moved since the last calibration, write start before the LO is needed. Otherwise the drift ends in a loss of lock and a recalibration.

## Lock detector

The feedback edges are counted in Gray code on `fb`. The count is sampled on the falling edge of `ref_clk`, 250 ns from the locked edges, and passed through a second stage on the rising edge. Every 64 reference cycles the change of the feedback count minus 64 is taken as the window's step. In lock, the modulator moves the feedback edges by up to about 38 ns, so the step is exactly 0.

| Rule | Condition |
|---|---|
| lock | four windows in a row with a step of 0 |
| loss of lock | the steps summed since lock reach ±2 |
| masking | for 200 cycles (100 us) after a write that changes mode, the sum is held at 0 |

The steps are summed and never reset while locked, so a steady frequency error builds up until it is seen. The lock rule needs a step of 0 over four windows, which a steady error of 1/256 (0.39%) or more can't give. Between 1/64 and 1/256 a per-window comparison with a tolerance of one would have shown lock. The Gray counter wraps at 1024, which is harmless because only its change over a window is used and `fb` never runs 16 times faster than `ref_clk`.

## Clock domains and crossings

| From | To | Signal | Scheme |
|---|---|---|---|
| rst_n | each domain | reset | asserted asynchronously, released by two flops on the domain's own clock |
| ref_clk | lo_dig | count gate | two flops; the counter clears on the first edge of the gate and saturates at 1023 |
| lo_dig | ref_clk | count | held stable after the gate falls; a busy flag through two flops tells when it can be read. A gate that lo_dig never saw reads 0 |
| ref_clk | fb | frequency word, dither and cancellation enables | toggle handshake, with the word held until the acknowledge returns through two flops |
| fb | ref_clk | feedback count | Gray code, sampled on the falling edge and again on the rising edge |
| ref_clk | fb | loop closed | resets the fb domain while the loop is open |
| data | ref_clk | transmit data | two flops |

The modulator is held in reset until the fb domain has taken its first word, so it never runs on an unknown word. Every counter that measures saturates. The window divider, the Gray counter and the modulator's accumulators are modular by function.

## Synthesis

`benches/logic.py` maps the logic to sky130_fd_sc_hd at tt, 25 C, 1.8 V with Yosys (read_slang, synth, dfflibmap, abc) and fails on any latch cell or on a failed `check`.

## Testbench

`benches/logic.py` is the command bench `logic`. It synthesises the logic, runs the reset test, measures the model's plant at typical, slow and fast at once with `model.params.measure_plant`, whose block simulations run side by side (headers built from the corners of the limits file and the kit's combined library, and the analog cells of the library), and then runs the cases of `tests/logic/cases.py` in Icarus under cocotb. The testbench `tests/logic/logic_tb.sv` makes `ref_clk`, and at each falling edge of it the cases pass the logic's codes, forced voltage, precharge and words to `model.pll.Synth`. The LO edges that the model reports for the period are spread evenly over it on `lo_dig`, and its feedback edges are placed on `fb` at the reported times. A failed case writes its per-period records to `records_NAME.json` in the run folder.

| Case | Corners | Expected |
|---|---|---|
| cold_start, channels 27.12 MHz TX, 26.957 and 27.283 MHz in TX and in RX | all three | calibration done and locked within 1120 reference periods of reset, then for 328 periods the modulator on the channel's word, every fb edge within 200 ns of its reference edge, pump code 8 to 63, precharge held through every forced count for at least 65 us and off in closed loop, lost lock never set |
| held_codes | typical | after a search, the band and pump code written back with both holds set and calibration restarted: the same lock, with the VCO on the held band only |
| tx_rx_switch | all three | TX to RX and back while locked: word follows, lost lock never set, locked 200 us after each switch with the fb edges within 200 ns |
| fsk | all three | eight bits at 4.8 kbit/s: word follows the data within a quarter bit, fb edges within 200 ns, lost lock never set |
| lock_held | all three | 1 ms in lock with dither and cancellation: locked never falls, lost lock never set, fb edges within 200 ns |
| target_below_band_0 | typical, VCO scaled by 2.5 | calibration failed, never done or locked, pump off, band register 0 |
| target_above_band_31 | typical, VCO scaled by 0.4 | calibration failed, never done or locked, pump off, band register 0x7F |
| first_count_above_255 | typical, VCO scaled by 1.5 | the first count above 255, then lock as in cold_start |
| steady_error | all three | calibration done, then the closed loop held 0.5% below its word for 1 ms: locked never set |
| lost_lock_held_off | all three | once locked, the plant's LO held 0.5% off its word (a locked loop tracks a slow move of its plant, so the loss is forced): lost lock within 512 cycles, then the LO released: the lost status held until written, the precharge back on, recalibration and relock, and the status cleared by its write |
| reference_stops | all three | once locked, the reference stopped for ten cycles while the plant runs on the bench's own 2 MHz time base, so the feedback runs on: lost lock within 74 cycles of the stop, then as above |
| never_locks | typical | the closed loop's LO held 0.5% below the channel: calibration done twice, then failed after the retry within 1824 cycles of enable, lock never shown, every analog block, the pump, the precharge and each forced voltage off |
| lo_stops_in_search | typical | `lo_dig` stopped halfway through the first count's gate: calibration failed within 200 cycles, never done, everything off as above |
| count_restarts_from_zero | typical | `lo_dig` stopped in the first count (which answers zero) and resumed halfway through the second: the second count holds only the edges of its open gate, within the period's edges and three for the synchroniser |

Every case that calibrates and locks also checks what calibration found: each count at the middle voltage within a count of the plant's own, the band against the counted band of its coarse range nearest the target, the pump code against the RTL's formula on its own trim counts and against the model's calibration of a copy of the same plant (`model.sequence.calibrate`, within one code, for a count of difference), the settled tune voltage inside 0.70 to 1.00 V, and, from a cold start, the reference cycles from leaving OFF to calibration done against the model's within two cycles. A miss of these is recorded as a failure of the case.

The reset test (`tests/logic/reset_tb.sv`) holds rst_n low from an unknown level, reads every output and every register while the reset is released, and counts output bits that are x or z. It runs once with every clock running and once with `lo_dig` and `fb` still, as at power-up.

The bench prints `failures` (failed cases), `reset_unknowns`, `cells` and `cpu_s`.

## Results

From the CI run of revision b70d18e (`signoff run signoff/needlo.toml`, bench `logic`); the run of bf315c1 gave the same figures. The plant is the model's, measured on the schematic at each corner. The lock times are the lock flag's, from the model, and include calibration.

| Figure | Value |
|---|---|
| failures | 0 of 40 cases |
| reset_unknowns | 0 |
| cells (sky130_fd_sc_hd, no latch) | 2932 |
| calibration done after leaving OFF | 353 reference cycles, 376 where the neighbour band is counted, equal to the model's sequence in every case |
| locked after reset | 339 to 352 us at every corner and channel |
| band and pump code | 0x32 or 0x33 and 31 at typical, 0x3c and 35 to 36 at slow, 0x1b or 0x1c and 26 to 27 at fast, each code within one of the model's calibration of the same plant |
| settled tune voltage | 0.739 to 0.958 V |
| lost lock, LO held 0.5% off | 306 cycles at every corner (bound 512), then recalibration and relock |
| lost lock, reference stopped for ten cycles | 60 cycles at every corner (bound 74), then recalibration and relock |
| never locks | calibration done twice, failed 1730 cycles after enable (bound 1824) |
| LO stops in the band search | every count zero, failed 180 cycles after the stop (bound 200) |
| count after `lo_dig` resumes | 153, with 164 edges in the open gate |
| CPU time | 612 s, of which 561 s measure the plants |

With `tests/faults/logic_lock_edge.patch` applied to a copy of the tree, the bench failed in the same CI run, as the fault requires. With `tests/faults/lock_lost_low.patch` (lost lock tied low) applied to a copy, `tests/test_lock_lost_fault.py` runs the two loss cases alone around a plant with stated values and expects them to fail there and to pass on the design.
