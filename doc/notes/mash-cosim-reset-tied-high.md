# d_cosim modulator never leaves the unknown state with rst_n tied high

## Failure

With the rst_n bit of the d_cosim wrapper tied to vdd from time zero, every output pin of the ngspice check deck stayed low for the whole run (Icarus image), so p read 0 on every cycle instead of starting from the reset value 11.

## Cause

The registers were never reset. The Icarus shim of ngspice sets the wrapper's inputs to 0 as the simulation starts, and the first bridged event drives rst_n to 1 at the same instant, so the asynchronous reset appears to see no falling edge. An unknown accumulator or LFSR stays unknown through every later fb edge.

## Fix

The deck holds rst_n low at time zero and releases it before the first fb edge that the modulator should count. The check deck releases it at 1.1 us, after two fb edges, and checks that p = 11 and q = 0 just before release and that the cycles after it match the model from reset.
