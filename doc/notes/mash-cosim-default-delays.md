# d_cosim outputs 1 ns late

## Failure

The first check deck put p and q on the output pins about 1.4 ns after the fb edge, where a kit flop and buffer give about 0.45 ns.

## Cause

d_cosim has its own output `delay` parameter, 1 ns by default, on top of the bridges' delays. The deck had 300 ps on the adc_bridge and left `delay` unset.

## Fix

The adc_bridge on the inputs has 1 ps delays and a single threshold at vdd/2. The clock-to-q of 300 ps is set by `delay=300p` on the d_cosim model, and the dac_bridge ramps in 150 ps into a sky130_fd_sc_hd__buf_1. Measured from fb at vdd/2 to each output at vdd/2 this gives 0.48 ns at typical.
