# Closed-loop run time

The first transistor loop ran at about 0.2 us of simulated time per minute of CPU, so the 60 us run would have taken five hours.

Two causes were found. ngspice cuts the transient tolerance trtol from 7 to 1 as soon as an XSPICE device is present (the d_cosim bridges), which triples the time points, and the deck carried reltol=1e-4. With every block as transistors a time point then cost about 30 ms, over four Newton iterations of about 950 BSIM4 devices.

The deck now sets `xtrtol=20 trtol=20 reltol=3e-3` with KLU and device bypass. The largest step stays at 0.37 ns, 1/50 of a VCO period, and bounds the error that the looser truncation allows. The static code inputs are driven through 2 kOhm (the output resistance of a buf_1) instead of 17 kit buffers, and the counter and logic clock pins are single gate pairs. A profile of 0.3 us runs of each block (typical corner, same options) gave the share of the time:

| Part | Devices | Share |
|---|---|---|
| pfd, cp and qdac | 520 | 45% |
| mmd and lobuf | 210 | 20% |
| vco and bias | 90 | 5% |
| tunectl and lf | 61 | 2% |

The loop now runs at about 0.65 us a minute, so a corner takes about 90 minutes. That is over the specification's 30 minutes a corner, and CI takes longer than 30 minutes on 8 cores. The remaining cure is in the circuits, by fewer devices in pfd, cp and qdac, which switch at the VCO rate or carry 63 DAC cells.
