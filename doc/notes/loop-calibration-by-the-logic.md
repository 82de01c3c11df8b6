# Loop bench codes from the sequencer's own search and trim

## What failed

The loop bench set its pump code from typed-in values (R2, the pump's unit current and gain points at 0.70 and 1.00 V) and searched its band at 0.85 V. It did not use the tune control's forced voltages or the sequencer's counts and constant, so its codes (29, 35 and 26 at typical, slow and fast in the CI run of revision 641dfce) agreed with the logic's only by the coincidence of nominal values (the design review, R19).

## Fix

The loop bench now runs the sequencer's decisions (`model/calibration.py`) on counts that come from the transistor VCO at the corner. The tune control's low, middle and high forced voltages are read on vtune from the tune-control bench's own sequence deck in the same run. The band search runs at the middle voltage with 16-period counts, and the pump trim at the low and high voltages with 64-period counts. Each count is the number of lo_dig rising edges (the VCO over two) in the gate, the floor of f_vco / 2 x periods x 500 ns, saturated at 1023. Each frequency is counted over 32 VCO cycles after 10 are skipped. A pump code outside 8 to 63, or any failed decision, fails the bench as "calibration failed" and is never clamped. The gain between the forced voltages and a secant lock voltage set the start state of the ten cycles and the settling run only.

The FSK step's size in the model agreement is now the transistors' response (the run less the model without the step, from the same state), not the model's own. The settling run's clock-timing deck drives the clock from the VCO's output stage with no series resistor, with lobuf and mmd replaced by the capacitance that they put on the clock. That capacitance is measured at each corner by integrating the current into lobuf and mmd over each settled edge of a deck in which they are clocked and programmed as in the loop (3.2 fF at typical and slow, 3.21 fF at 20 ps and 3.22 fF at 5 ps in a development run at typical). The check that the detector's feedback edges follow the event-driven ones leaves out an edge whose crossing is due within the retimer's delay of the run's stop.

## Results

Loop bench runs on the schematic, revision f678f1a, typical and slow side by side and fast after them, on a machine shared with other simulations. Codes and counts are from the calibration, with the target at 215.125 counts (3442 sixteenths).

| Figure | Typical | Slow | Fast | Before (641dfce) |
|---|---|---|---|---|
| Forced low, middle, high (V) | 0.6452, 0.8459, 1.0479 | 0.5838, 0.8036, 1.0257 | 0.7113, 0.8881, 1.0657 | |
| Coarse range, band | 1, 18 | 1, 28 | 0, 28 | |
| Trim counts (low, high) | 823, 896 | 825, 889 | 826, 914 | |
| Pump code | 32 | 36 | 26 | 29, 35, 26 |
| freq_error_ppm | 1.39 | 3.45 | 1.25 | 0.75, 3.57, 1.63 |
| model_error_pct | 17.3 | 11.3 | 21.6 | 12.4, 13.7, 17.5 |
| FSK peak, model and run (ns) | 0.932, 0.796 | 0.932, 0.838 | 0.937, 0.770 | |
| power_mw | 0.3684 | 0.3210 | 0.3381 | 0.365 at typical |
| check_charge_fc | 170.7 | 187.1 | 123.9 | 180.1, 191.1, 49.6 |
| count_errors, correction_right | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| cal_cpu_s | 92.9 | 91.9 | 86.5 | |
| cpu_s | 5509 | 5575 | 3432 | |

The pump code moved up by three codes at typical and one at slow, which raises the pump current and the ten cycles' power at typical. The model agreement at typical rose from 12.4 to 17.3% because the run's FSK response (0.796 ns) is smaller than the model's (0.932 ns), so the same difference is now divided by the smaller peak. The CPU times are about twice those of CI, because up to eight other simulations shared the machine; the ten cycles took the same number of points as before (69583 at typical).

At fast the model agreement reads 21.6%, over its limit of 20%: the run's FSK response peaks at 0.770 ns against the model's 0.937 ns, so the row `model_agreement` is missed at fast. Under the former size, the model's response, the same difference would read about 17.7%. The model's overshoot of the transistors' FSK response is therefore a real miss, not an artefact of the comparison.

The ten cycles' quarter-step check (`make loop-quarter`) was started at typical and stopped before its 25 ps run ended, because that run would have taken over two hours on the shared machine. It has not been rerun on these codes, so the counts and net charge at 100 ps are not yet shown to hold against a quarter of the step at any corner.

The CI run of revision bf315c1 (schematic, clean clone) gave the same forced voltages, codes, trim counts and figures as the table above at every corner: pump codes 32, 36 and 26, freq_error_ppm 1.39, 3.45 and 1.25, model_error_pct 17.34, 11.29 and 21.61, power 0.3684 mW at typical, and count_errors 0 with the correction of the right sign at every corner. The bench's CPU time was 3044, 2991 and 3187 s, on a slow day (the note on CI's CPU budget).

The model agreement's miss at fast came from the model's VCO period for the modulator's carried error, not from the codes (the note on the model agreement's VCO period); with that repaired the CI run of revision b70d18e read 7.9%, 7.3% and 6.6%.
