# Divider miscounts under loose tolerances

To shorten the closed loop, its deck was given `trtol=20 reltol=3e-3` with device bypass. A ten-cycle run at typical then counted feedback periods of 30 and 20 VCO cycles, which no divider word gives, and the LO intervals came out as 1, 1.5 and 2 VCO periods instead of 2.

A 2 us run of lobuf and mmd alone from a clean 54 MHz clock, with the word held at 27, gave the cause. With the loose options the divider gave 27, 31, 27. With ngspice's default tolerances and the same 0.37 ns largest step it gave 27 every period. The static flops' master and slave phases are resolved too coarsely at the loose setting, and an edge races through.

The loop deck now uses ngspice's default reltol and trtol 7 (set as `xtrtol=7`, since XSPICE devices would otherwise cut trtol to 1), with KLU and no bypass. Every long loop figure made with the loose options was discarded.

With the default tolerances the typical loop still miscounted, for another reason (see the note on the VCO's lost edges), while the slow corner counted every period as the modulator's words give it.
