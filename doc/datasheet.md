# needlo datasheet

Every figure here is from a transistor-level schematic simulation in ngspice 45 with the sky130A models, with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the phase-domain model is not built yet, so no figure comes from a model. A figure names its bench and corner. The vco, lobuf, pfdcp and tunectl figures at the three corners come from one run of `.ci/run` (which runs `signoff run signoff/needlo.toml`) in a clean clone of revision 26ee665, and the loop figures from a run of `.ci/run` on revision 4d7fc50 (slow and fast) and on revision 9db03f0 (typical, whose run on 4d7fc50 had stopped at the power window); the circuits are the same in all of them. The mmd and bias figures come from `signoff sim signoff/needlo.toml BENCH --corner CORNER` on the same circuits, because no row runs those benches in CI. The crossings were run once by hand, outside CI, with headers made from the kit's corner files in the same way as signoff's.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.71 V | 85 C | high |
| fast | ff | 1.89 V | -40 C | low |

## Closed loop

The loop bench (`benches/loop.py`) finds its codes at the corner: it runs the band search of the logic on the vco and bias (coarse bits, then fine bits, MSB first, at 0.85 V, with a last count of the neighbouring band), measures the gain from 0.70 to 1.00 V on the band it keeps, sets the pump code for a 90 kHz unity-gain frequency, and finds the lock voltage by secant. An open-loop run with the pump off gives the phase of the feedback edges, and the reference is started 20 ns ahead of them. The filter starts at the lock voltage, cancellation and dither are on, the channel is 27.12 MHz (N.F = 27 + 125829/2^20), and every analog block is transistors with the modulator's RTL in Icarus through d_cosim.

In CI the closed loop runs for ten reference cycles. The bench checks every divider period's count of VCO cycles against the modulator's words, checks that the correction has the right sign and shrinks the error, and measures the analog supply power over the last four cycles. The whole run through settling and the 40 us average (`python3 benches/loop.py whole` under `signoff sim`) takes hours a corner at tolerances that keep the divider right, so no frequency error has been measured yet, and lock_typical and lock_corners are open.

| Figure | typical | slow | fast |
|---|---|---|---|
| coarse_code, band_code (band search) | 1, 20 | 1, 29 | 0, 31 |
| kvco_mhz_per_v (searched band) | 12.49 | 9.22 | 17.51 |
| icp_code | 27 | 36 | 19 |
| vtune_start_v (lock voltage by secant) | 0.910 | 0.898 | 0.854 |
| count_errors (feedback periods with the wrong count) | 9 of 12 | 0 of 11 | 13 of 13 |
| check_phase_start_ns, check_phase_end_ns | -36.0, 47.5 | 16.0, 22.5 | -150.9, 106.5 |
| check_vtune_rise_mv over ten cycles | +229 | -2.0 | +140 |
| correction_right | 0 | 0 | 0 |
| power_mw (last four cycles) | 0.363 | 0.291 | 0.314 |
| cpu_s of the bench | 1434 | 1272 | 2007 |

At slow the counts were 27, 27, 28, 26, 28, 26, 29, 25, 28, 28 and 26, exactly the modulator's words, so the divider, the retiming flop and the modulator's timing work together on transistors. The correction check compares single feedback edges, each of which moves by up to 37 ns with the modulator, so at slow it cannot judge the 20 ns step and reads 0 without showing a wrong sign. At typical the VCO's output stayed high for 33.7 ns, about two periods, after 2 us, the divider missed a feedback edge, and the loop ran away to about 60 MHz, so the typical and fast figures do not describe lock and the power there was measured with the VCO above its range. The cause is open (doc/notes, the VCO's lost edges).

The plots are the loop bench's own output (`lock.png` in its run folder) for the two runs above. The slow one is from the CI run on revision 4d7fc50; the typical one was drawn by the bench's code from that run's waveforms, because the run had stopped at the power window before plotting. The run of `.ci/run` on revision 9db03f0 gave the same typical figures.

![ten reference cycles at slow](plots/lock_slow.png)

![ten reference cycles at typical](plots/lock_typical.png)

## VCO

Bench `vco` (cells bias and vco). Each of the 4 coarse ranges and 32 bands is measured at 0.70 and 1.00 V, the window of settled tune voltage.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| cover_low_mhz | 26.13 | 22.12 | 30.03 | at most 53.0 |
| cover_high_mhz | 124.17 | 93.26 | 158.98 | at least 54.6 |
| band_overlap_pct | 71.8 | 48.8 | 73.6 | at least 10 |
| band_step_pct (largest near the range) | 2.18 | 2.74 | 2.80 | plan: 2.5 |
| kvco_mhz_per_v (band nearest 53.8 MHz) | 11.67 | 9.12 | 16.49 | plan: 9 to 13 |
| power_uw (vco and bias, searched band) | 245.2 | 205.8 | 217.7 | plan: 300 |

At the crossings (ss with high R and C at 1.71 V and -40 C; ff with low R and C at 1.71 V and 85 C; ff with high R and C at 1.89 V and -40 C; ss with low R and C at 1.71 V and 85 C) the range 53.0 to 54.6 MHz was covered with a least overlap of 39.3% and a largest fine step of 3.11%. KVCO spans 9.2 to 17.7 MHz/V there, which the pump trim takes up. On a neighbouring band of the typical corner the vco drew 303.5 uW, just over the plan's 300 uW.

## LO divider and buffer

Bench `lobuf`, 20 mismatch samples a corner, clock at 54.6 MHz, 200 fF on `lo`.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| duty_pct | 49.86 to 49.96 | 49.79 to 50.00 | 49.78 to 49.95 | 48 to 52 |
| power_uw | 25.4 to 25.6 | 23.0 to 23.2 | 27.8 to 28.2 | plan: 90 |
| lo_edge_ps | 318 to 339 | 373 to 421 | 259 to 281 | |

## Multi-modulus divider

Bench `mmd`. Every ratio from 16 to 31 divides correctly at 54.6 and 60 MHz at all three corners and at the ss cold and ff hot crossings. `out` is taken from the third cell, so that every program bit is read 4 to 11 clock edges after `out` rises. A word that reaches the pins within 71.7 ns of the rising edge of `out` sets the period that this edge opens, so the modulator's word set after a feedback edge governs the next division period.

| Figure | typical | slow | fast |
|---|---|---|---|
| power_uw (P = 11, 54.6 MHz) | 10.05 | 9.18 | 10.92 |
| out_delay_ns | 0.95 | 1.30 | 0.73 |
| p_window_ns | 71.8 | 71.8 | 71.7 |

## Detector, pump and DAC

Bench `pfdcp` (cells bias, pfd, cp, qdac, lf). The reference runs at 6 MHz in this bench to shorten it, so its power carries three times the reference-rate switching.

| Figure | typical | slow | fast | Plan |
|---|---|---|---|---|
| cp_mismatch_pct (out 0.45 to 1.25 V, 1.71 V) | 0.46 | -0.22 | 0.96 | 3 |
| icp_ua (code 32, 0.85 V) | 6.22 | 6.08 | 6.27 | 6.4 |
| qdac_gain_error_pct | -3.84 | -3.34 | -3.52 | 10 |
| reset_delay_ns | 0.91 | 1.25 | 0.63 | about 1 |
| win_ns | 37.02 | 37.04 | 37.01 | 2 VCO periods |
| pd_gain_pct (charge slope over Icp, within 200 ps of zero) | 68 | 14 | 43 | no dead zone |
| pd_linearity_pct | 26 | 74 | 17 | |
| clk_to_fb_ps | 367 | 499 | 297 | |
| power_uw (pfdcp) | 68.9 | 63.5 | 73.4 | 110 |

The charge slope within 200 ps of zero phase is well below the pump current, and at the slow corner it is 14% of it. The charge does not stop below some phase, but near zero the gain is low and nonlinear. The design note on the pump's short-pulse gain traces it to the steering pairs' common node, which each pair dumps to a rail and which moves by 11 to 15 mV at every edge. Its fix is not simulated yet and the item is open.

The DAC window opens one VCO period after the retimed feedback edge and uses the word that the modulator set just after that edge, so the modulator delays its cancellation word by one reference cycle (CANCEL_DELAY = 1). A positive word sinks current.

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

The filter's zero node charges only through R2, so a full precharge takes up to 63 us. The sequencer must hold `pchg` through band search and trim, which together take 144 us.

## Bias

Bench `bias`: ib_cp 2.014 uA, ib_vco 4.002 uA, ib_tune 1.007 uA at typical, 4.51 uW of its own, and a start-up within 9.5 us of a 10 us supply ramp at every corner and crossing.

## Crossings

Each block's bench was run once outside CI at the crossings that the specification's ranges allow, with headers made by hand from the kit's corner files (mismatch off). Every block kept working at each crossing it was run at.

| Crossing | vco (least overlap, largest step, KVCO) | lobuf (duty, power) | mmd (ratios at 60 MHz) | pfdcp (cp mismatch, Icp at code 32, qdac gain error) | tunectl (vmid, vlo, vhi) |
|---|---|---|---|---|---|
| ss, high R and C, 1.71 V, -40 C | 62.3%, 2.57%, 10.13 MHz/V | 49.83%, 22.7 uW | 0 errors | 0.37%, 4.48 uA, -4.49% | 0.803, 0.651, 0.960 V |
| ff, low R and C, 1.71 V, 85 C | 53.0%, 2.99%, 10.98 MHz/V | 49.92%, 23.6 uW | 0 errors | 0.42%, 8.20 uA, -3.32% | 0.804, 0.562, 1.047 V |
| ff, high R and C, 1.89 V, -40 C | 76.2%, 2.44%, 17.65 MHz/V | 49.90%, 27.9 uW | not run | 1.83%, 4.13 uA, -4.10% | 0.888, 0.730, 1.047 V |
| ss, low R and C, 1.71 V, 85 C | 39.3%, 3.11%, 9.22 MHz/V | 49.90%, 23.1 uW | not run | -0.47%, 9.62 uA, -3.48% | 0.803, 0.546, 1.065 V |

The lobuf runs of the last two rows were recorded only as ff with high R and C and ss with low R and C, and are placed in these rows by their power. The bias started from a 10 us supply ramp at every crossing, with its currents between 0.68 and 1.53 times their typical values. The spread of the pump current at the crossings comes from the bias, and the trim takes it up together with KVCO. The mmd was also run at the sf and fs corners at typical supply and temperature, with no wrong ratio.
