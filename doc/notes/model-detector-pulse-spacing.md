# model: detector charge measured with pulses too close together

## Failure
The model's first detector bench put a reference and a feedback edge every 25 ns near zero phase and every 70 ns for the long pulses. At typical a 20 ns up pulse then gave 98 fC instead of the 124 fC that the pump's 6.22 uA would give, and at fast 81 fC. With that curve the model's cancellation left 265 ps of modulator jitter at typical and 450 ps at fast, the FSK error at fast reached 5.1%, and the bandwidth and lock time missed their rows. Near zero phase the slope read between 42% and 146% of the pump current from one run to the next.

## Cause
The pump needs longer than 70 ns after a pulse to return to its resting state. At 70 ns spacing the up current during the next pulse was 4.7 uA against its 6.2 uA at DC, while the same 20 ns pulse at 200 ns spacing gives 121 fC. In the loop the pulses are 500 ns apart.

## Fix
The edges are 200 ns apart. A silent source puts a breakpoint every 10 ps across the pulses within 200 ps of zero and every 40 ps across the edges of the long ones, and the quiet rest of each cycle runs at up to 1 ns, so the run costs about as much as before. A 20 ns pulse now gives 121 fC up and 122 fC down at typical, and the slope within 200 ps of zero is 93% of the pump current at typical, 73% at slow and 89% at fast. Run again once at typical with every step cut to a quarter (2.5 ps, 10 ps and 0.25 ns), outside CI, the slope read 93.44% against 93.38% and every charge agreed within 0.5%.

## Later: the breakpoint deck was not converged at slow

The check at a quarter of every step was only run at typical. Run at slow (pump code 35) with 13 offsets, the slope within 200 ps of zero moved from 90% to 72% of the pump current and a correction by up to 2.2 fC. ngspice cuts the step to a tenth after every breakpoint and drops to first order, which the pfdcp bench had met before (see the note on the pfdcp gain step). The model's detector curve is now measured on the pfdcp bench's sweep deck, whose gated sine holds the step across the short pulses without breakpoints, with the pulses 500 ns apart as in the loop and into the loop filter. Pulses longer than 2 ns are left to the simulator's own step control. At a quarter of every step the slope moved by 0.1 point and every correction by at most 0.21 fC at slow and at fast (development runs on the schematic netlists of revision c53f271, before the pump's change).
