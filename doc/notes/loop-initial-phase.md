# Initial phase of the ten cycles

## What failed

The bench placed the first reference edge 20 ns ahead of a line fitted through the feedback edges of an open-loop pre-run (pump code 0, 2.75 us). The first errors that CI's ten-cycle runs measured were -36 ns at typical and +16 ns at slow. The fit ran over edges that the modulator moves by up to 37 ns, over periods that the divider miscounted at typical, and with other pump and DAC codes than the closed loop.

## Cause

An open-loop run does not predict the closed loop's feedback edges, and a line through modulated edges does not give their mean grid.

## Fix

The ten cycles start in lock. Every block is enabled at its operating point, the filter is at the lock voltage, the detector's flops are cleared, and the ring starts from a snapshot of its stage nodes (`.ic`). A start from enable was tried first, but the ring's periods then ran from 52 ns down to 18.4 ns over about 400 ns, and the pump's sink side stayed off for the whole run (see the note on the pump's sink after enable).

The divider's first edge comes from the state that its flops take at the operating point, and that state changes with the divider's netlist, so it is read from the deck itself. The deck's start is run alone to 0.65 us with the pump code at 0 and the reference held low. Its VCO edges are used as they are and extrapolated past its end at the lock period 1/(27.12 × 2 MHz). Each later feedback edge is placed the modulator's ratio of VCO edges after the one before (`model/mash.py`, with the RTL's cancellation delay), and keeps the first edge's delay after its VCO edge. The reference grid is the mean of the predicted edges 1 to 9, each less its displacement (the modulator's accumulated phase error times the VCO period), moved 10 ns earlier. Every feedback edge is then 10 ns late apart from its displacement.

The ring runs off its calibrated frequency on the loop's own load (0.28% fast at typical), which would hand the loop a frequency error as well as the phase error. The bench therefore moves the filter's start voltage by the frequency error that the start run shows, over the calibrated gain.

The start runs no closed loop and fits no line, and the words alone place the edges after the first one. The bench prints the error of the first pair (`check_phase_first_ns`), the error of the prediction at the second feedback edge (`check_predicted_first_ns`) and the filter's move (`check_vtune_moved_mv`).

| Corner | First feedback edge | Filter moved | First error, less modulator | Prediction error, second edge |
|---|---|---|---|---|
| typical | 100.5 ns | -12.1 mV | 11.6 ns | 0.02 ns |
| slow | 469.0 ns | -19.4 mV | 11.9 ns | 0.50 ns |
| fast | 101.3 ns | 1.5 mV | 9.5 ns | -1.58 ns |

The first pair's error differs from the 10 ns because the first edge is left out of the grid's fit. The error then falls to between -1.1 and -1.8 ns over the ten cycles at every corner, and the charge of every reference cycle has the sign of that cycle's error once the DAC has taken out the modulator's part.

At fast the first run clamped only the detector's outputs at the operating point. Its down flop's slave still held a one, so `dn` rose at once and the pump pulled the tune voltage from 0.86 V to 0.19 V before the loop could act. The deck now also sets each flop's slave node and keeper (`.ic`).
