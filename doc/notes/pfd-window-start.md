# pfd: window start and the dac word

## What failed

With `win` rising on the `fb` edge itself, the DAC would have worked with the old `q` for the first few hundred picoseconds of its window and with the new word for the rest. The modulator in the logic updates `q` on the same `fb` rising edge, with the delay of a synthesised flop (about 0.3 to 0.5 ns), so the split moves with the corner.

## Cause

`win` and `q` are launched by the same edge, and nothing orders them.

## Fix

`win` is a flop output that rises on the first rising edge of `clk` after the `fb` edge and falls exactly two `clk` periods later. Its D input is `a & !c`, from the retiming flop `a` and the flop `c` that follows it two periods later through `b`, so the window holds for every width of `fb` of at least three periods. `div` is high for at least four. The word `q` therefore has one full VCO period (18.5 ns) to settle before the window, and the DAC uses the word set after the same `fb` edge. The modulator's alignment must be set for that: the word set after edge k acts on the error that edge k carries.
