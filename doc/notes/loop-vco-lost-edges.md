# VCO loses edges in the closed loop at typical and fast

In CI's ten-cycle runs the slow corner counted every feedback period exactly as the modulator's words give it (27, 27, 28, 26, 28, 26, 29, 25, 28, 28, 26). At typical the first periods were right (27, 26, 29), then one period held 42 VCO cycles. At that point the vco's `out` stayed high for 33.7 ns, about two periods, so the divider and the LO divider both missed an edge. With a feedback edge missing the detector pumped up for a whole reference period, the tune voltage rose by 229 mV in ten cycles, and the VCO ran at about 60 MHz. The fast corner's open-loop run already gave a feedback period of 317 ns, which no divider word gives.

The vco bench measures four periods after the start on a fixed load and did not see this. The cause is not found. The level restorer, two inverters on nearly complementary ring nodes tied by a weak latch, is the first suspect, because a latch that holds can drop an edge when the ring's swing or the load changes.

Open, in `signoff/pending`.
