# model: the edge deck's down flop woke up set at fast

## Failure
In the CI run of revision 31098e2 the model bench failed at fast with "node xds1 does not fall within the down edge's window", so bandwidth, phase margin, lock time and FSK deviation printed no value there. Typical and slow ran.

## Cause
The edge deck that times the detector's and the retimer's nodes for the jitter estimate held only the two flops' outputs (`uq`, `dq`) low at the operating point. Their master latches were free. With the retimed feedback high at the start, the down flop's slave is transparent, and at fast the operating point left its master in the set state (`xdm1` high, so `xds1` low), so `dq` rose 0.7 ns into the run and stayed high, as no reference edge came to reset it. The measured feedback edge then found the flop already set: `xds1` never fell, and the reset 2.1 ns after the reference edge was the only change on the down path. At typical and slow the operating point happened to leave the masters cleared.

## Fix
The deck's initial condition now holds both flops cleared through their masters and slaves together: `xum1` and `xdm1` low, `xus1` and `xds1` at the supply, with `uq` and `dq` low. Run alone at fast (pump code 26) and slow (code 32) on the schematic, every node of both paths now crosses in order within the window; at fast the down path's `fbd` to `xds1` takes 28.4 ps and `xds1` to `dq` 118.9 ps, and the stage delays agree between the 8 ps step and a quarter of it.
