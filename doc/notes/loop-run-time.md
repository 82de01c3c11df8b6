# Closed-loop run time

The whole loop on transistors (about 950 BSIM4 devices with the logic's drivers) runs slowly in ngspice. With the deck's first options (trtol cut to 1 by the XSPICE bridges, reltol=1e-4) it ran at about 0.2 us of simulated time per minute of CPU, so the 60 us of a settling run and a 40 us average would take five hours.

ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present, which triples the time points. The deck now restores 7 with `xtrtol=7`, uses KLU, drives the static code inputs through 2 kOhm (the output resistance of a buf_1) instead of 17 kit buffers, and loads the counter and logic clock pins with single gate pairs. Looser options were tried and gave wrong divider counts (see the note on the divider miscounts), so the tolerances stay at ngspice's defaults and the largest step at 0.37 ns, 1/50 of a VCO period.

A profile of 0.3 us runs of each block (typical corner) gave the share of the time:

| Part | Devices | Share |
|---|---|---|
| pfd, cp and qdac | 520 | 45% |
| mmd and lobuf | 210 | 20% |
| vco and bias | 90 | 5% |
| tunectl and lf | 61 | 2% |

At these settings the whole loop still takes hours a corner, far over the specification's 30 minutes, so CI runs the ten transistor cycles started in lock and the frequency error stays open. The cure is in the circuits: fewer devices in pfd, cp and qdac, which switch at the VCO rate or carry 63 DAC cells.
