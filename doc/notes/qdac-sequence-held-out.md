# qdac: the smallest words read the words before them through `out`

## Failure

With the repaired DAC on the extraction at typical, the modulator's own words (48 at the TX channel of 27.120 MHz and 48 at its RX LO of 26.665 MHz, the filter on `out`) gave every window within 2.7% of its word's charge from the windows after a settled cycle, except the smallest. Two windows at q = -1 read 7.47 and 7.87 fC against 7.42 fC, and five at +1 read -6.5 to -7.0 fC against -6.58 fC, so the worst window missed by 6.2% (TX) and 6.5% (RX) against the row's 5%. Windows of word zero read -0.7 to +0.5 fC, each with the sign of the word before it. These figures come from a development run (`signoff sim`, typical) of the DAC's own sequence bench, with the circuit and drawing of revision 54abf08 and before the runs held `out`; the model bench has since replaced that bench, and the development revision was not kept.

## Cause

A window's charge is counted through the meter between `out` and the filter, up to where the next cycle starts. About 1% of a window's charge is still on `out`'s own 96 fF at that point, because the pump node relaxes through the zero resistor in about 250 ns (the note on the pfdcp bench's charge span), and it is counted in the next cycle. After a word of 15 or 19 that carry-over is 0.3 to 0.5 fC, which is 5 to 7% of a word of 1.

The first 20 words of the TX sequence were run again with `out` held at 0.85 V by a source, with nothing else changed. The window of word zero then read 0.11 fC against 0.47 fC with the filter, and the two windows at -1 read 7.45 and 7.52 fC.

## Fix

The DAC's runs hold `out` at 0.85 V on a source: the windows after a settled cycle, their rerun at a quarter of the step, and the two sequences (`sim/pfdcp_runs.py`, `held`). The detector's sweeps keep the filter, since the detector's own charge is small and its slope near zero phase is taken over whole cycles.

At typical (model bench, a development run with the circuit, drawing and benches of revision 54abf08, `signoff sim`) every window of the two sequences lies within 2.7% of its word's charge (`qdac_sequence_error_pct` 2.66 at TX and 2.46 at RX), the windows at +1 and -1 within 1.7%, and `qdac_gain_error_pct` reads 1.18%, where the same DAC with the filter on `out` read 6.61%.
