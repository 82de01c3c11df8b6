# pfdcp bench: a window's charge was counted before `out` had handed it on

## Failure
With every line of the extracted DAC held by a source (a development run of the probe at typical, the note on the DAC's line probe), each full-scale window still read 4.4% (+31) and 5.5% (-32) short of Icp Tclk / 16 a code, while the out-side steering devices delivered 228.6 and 233.2 fC, above full scale.

## Cause
The bench counted a window's charge through the meter between `out` and the filter from 2 ns before the window to 6 ns after it, and a pulse's charge up to 2 ns before the window. `out` carries about 96 fF of its own on the extraction (74 fF of it wire), measured from the devices' current against the meter's (6086 nA against 5626 nA at 4.8 mV/ns in the middle of a window). While a window runs `out` moves by about 170 mV across the filter's zero resistor, and the charge on that capacitance, about 16 fC at full scale, reaches the filter only as `out` recovers, later in the same cycle. The loop integrates all of it, so every window charge and every pulse charge of the bench read low, the gain row's and the detector's slope near zero phase included.

## Fix
A cycle's charge is now counted from 50 ns before its fb edge to 50 ns before the next cycle's, as the pulse's share up to the window and the window's share from there on, and the deck runs its last cycle on to that point. The detector's slope near zero phase and the model's detector curve take whole cycles, and the DAC's window charge runs to the end of its cycle. About 1% of a window's charge is still on `out` when its cycle ends (the pump node relaxes through the zero resistor in about 250 ns), and it is counted in the next cycle.

At typical (development runs, `signoff sim`): `pd_gain_pct` 79.10 to 85.17% and `qdac_gain_error_pct` 20.8 to 17.0%; the DAC's window charge at +31 -181.9 to -191.5 fC and at -32 182.3 to 190.8 fC; the model bench's `pd_gain_small_pct` 85.17%, equal to the pfdcp bench's. Quarter-step checks: `pd_gain` 85.02% (0.18% apart), `qdac_gain` 0.32 points.
