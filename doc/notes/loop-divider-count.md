# Divider miscounts under loose tolerances

To shorten the closed loop, its deck was given `trtol=20 reltol=3e-3` with device bypass. A ten-cycle run at typical then counted feedback periods of 30 and 20 VCO cycles, which no divider word gives, and the LO intervals came out as 1, 1.5 and 2 VCO periods instead of 2.

A 2 us run of lobuf and mmd alone from a clean 54 MHz clock, with the word held at 27, gave the cause. With the loose options the divider gave 27, 31, 27. With ngspice's default tolerances and the same 0.37 ns largest step it gave 27 every period. The static flops' master and slave phases are resolved too coarsely at the loose setting, and an edge races through.

The loop deck was then given ngspice's default reltol and trtol 7 (set as `xtrtol=7`, since XSPICE devices would otherwise cut trtol to 1), with KLU and no bypass. Every long loop figure made with the loose options was discarded.

With trtol 7 the typical loop still miscounted, because its 0.37 ns largest step still passed through the clock edges (see the note on the VCO's lost edges). The loop deck now keeps the trtol of 1 that its XSPICE parts set, with a 100 ps largest step, and the flops at the VCO rate are race-free by construction (the note on the divider flop's race).
