# Loop bench: the settling run and the model took different detectors

## Failure
In the first loop run on the extracted pfdcp (typical) the model agreement of the FSK step read 201.5% (limit 20%): the model's detector phase peaked at 4.7 ns and the run's at 2.7 ns.

## Cause
The model takes its detector and pump from the pfdcp bench's sweep of the extracted block, while the settling run kept the schematic's detector, pump and DAC with estimated wire loads, because the extraction is flat and the run replaces the retiming flop by stand-ins. The extracted detector's zero charge lies about 470 ps from the schematic's, with slower edges, so the two no longer described one circuit.

## Fix
The layout script writes a second cell from the same drawing, `pfdcp_core`, which is pfdcp less its retiming flop, with fbb, fbd and win as ports at the ends of their channel tracks. It passes DRC and LVS against `analog/pfdcp_core.spice`, and the settling run simulates its extraction, driven by the same stand-ins.

## Result
In the CI run of revision 863b52c the settling run on `pfdcp_core` failed its own checks at every corner: at typical and fast the event-driven side's windows differed from the modulator model's in 2 and 7 cycles, with 232 and 122 d_cosim time reversals (the analog side's steps, with the extracted block's capacitance, fell back behind d_cosim's outputs more often), and at slow the frequency's standard error over the window read 64.3 ppm against the run's own bound of 7 ppm, with the extracted DAC's charge 21% short. The settling run therefore keeps the schematic's detector, pump and DAC for now, and the model agreement stands in `signoff/pending`; `pfdcp_core` stays drawn, and DRC and LVS check it in `signoff/pfdcp.toml`.
