# needlo

needlo is a fractional-N LO synthesizer IP for the 27 MHz transceiver of a wireless mouse and keyboard, on SKY130 at 1.8 V. A five-stage current-starved ring VCO runs at 53.0 to 54.6 MHz and a master-slave divider halves it to the 26.50 to 27.30 MHz LO that drives the mixer's 200 fF. The loop is a type-II charge-pump PLL on a 2 MHz reference, with a multi-modulus divider of four static-CMOS 2/3 cells set every reference cycle by a dithered 20-bit MASH 1-1-1 modulator. A 6-bit current DAC made from the pump's own programmed current removes the modulator's accumulated quantization charge in the same reference cycle, and a band search with a pump-current trim holds the loop gain over process, supply and temperature. Transmit FSK steps the fractional word.

```
  ref 2 MHz
     |
  +--v-------+ up/dn  +------+      +----+      +---------+ vtune +-----+  clk   +-------+  lo
  | pfd      |------->| cp   |----->| lf |----->| tunectl |------>| vco |---+--->| lobuf |---> mixer, 200 fF
  | retiming | win    | qdac |      +----+      +---------+       +-----+   |    +-------+---> lo_dig
  +--^----^--+------->+------+                                     ^        |
  div|    | clk          ^ icp[5:0], q[5:0]               coarse[1:0], band[4:0]
     |  +-+---+ p[3:0]   |                                              |
     +--| mmd |<--------------------------------------------------------+ clk
        +-----+          |
              +----------+------------------------------------------+
              | logic: registers, sequencer, band search, trim,     |<-- ref, fb, lo_dig
              | lock detect, MASH 1-1-1 with cancellation word      |
              +-----------------------------------------------------+
  bias: beta multiplier with start-up, sunk reference currents to cp, qdac, vco and tunectl
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, the logic and the modulator are SystemVerilog in `rtl/`, the phase-domain model is Python in `model/`, and the closed loop runs the modulator's RTL inside ngspice through d_cosim. The datasheet is `doc/datasheet.md`, the design review `doc/design_review.rst`, and design failures with their fixes are in `doc/notes/`.

## Results

Each figure names its source: "extracted" is the drawn detector, pump and DAC (pfdcp) from Magic's extraction, capacitance only, in the transistor netlists of `analog/`; "schematic" is those netlists with junction areas and estimated wire loads; and "model" is the phase-domain model with parameters measured at the same corner in the same bench run, which takes its detector and pump from the extracted block and its DAC from the extracted block's windows under the modulator's own words. Every figure of the extracted block, the model and the other benches comes from the CI run of revision 54abf08 in a clean clone on 8 cores (`.ci/run`), unless the row names another run. The schematic's figures before the block was drawn are those of revision b70d18e, in the datasheet. The open rows are listed in `signoff/pending`.

| Row | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| VCO cover, low end (MHz) | at most 53.0 | 27.05 | 22.27 | 31.78 | schematic, bench vco |
| VCO cover, high end (MHz) | at least 54.6 | 130.27 | 85.41 | 169.42 | schematic, bench vco |
| Least band overlap (%) | at least 10 | 66.1 | 27.9 | 70.4 | schematic, bench vco |
| Bandwidth after trim (kHz) | 70 to 130 | 86.0 | 84.2 | 83.3 | model (88.1, 86.0, 86.4 on the schematic) |
| Phase margin after trim (deg) | at least 50 | 62.3 | 60.3 | 63.0 | model |
| Lock time from a cold start (us) | at most 400 | 257.5 | 263.0 | 248.5 | model (257.5, 260.5, 250.5 on the schematic) |
| Integrated jitter, 1 kHz to 1 MHz (ps rms) | at most 1000 at typical, stretch 600 | 372 | 364 | 507 | model estimate, judged at typical (358, 331, 486 on the schematic) |
| Reference spur at the LO (dBc) | at most -35 | -60.7 | -63.9 | -58.9 | extracted pfdcp with the schematics of bias, filter, tune control and VCO, bench pfdcp and `signoff/pfdcp.toml` |
| Detector gain near zero phase (% of Icp) | at least 80 | 86.5 | 88.7 | 82.5 | extracted, DAC word zero, bench model (91.7, 93.8, 90.9 on the schematic) |
| DAC gain error (%) | at most 10 | 1.18 | 1.15 | 1.18 | extracted, each window after a settled cycle, `out` held, bench model |
| DAC window under the modulator's own words, worst error (%) | at most 5 | 2.66 | 2.79 | 2.13 | extracted, 30 words at 27.120 MHz and 30 at its RX LO, `out` held, bench model |
| DAC memory after full-scale windows (% of Icp Tclk) | at most 2 | 0.54 | 0.60 | 0.42 | extracted, bench pfdcp |
| LO duty cycle, 20 mismatch samples (%) | 48 to 52 | 50.00 to 50.33 | 50.05 to 50.43 | 49.96 to 50.14 | schematic, bench lobuf |
| FSK deviation error, worst bit (%) | at most 5 | 1.84 | 1.89 | 2.28 | model, 208 bits (1.58, 1.33, 1.95 on the schematic) |
| Analog power in lock (mW) | at most 1.0, stretch 0.75 | 0.384 | 0.336 | 0.355 | extracted pfdcp in the ten cycles |
| LO frequency error in lock (ppm) | at most 37 | 0.30 | 3.64 | 3.61 | bench loop (settling run on the schematic's blocks) |
| Model against transistors (%) | at most 20 | 20.7, not met | 81.1, not met | 15.1 | bench loop; the model on the extracted block, the settling run on the schematic |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | bench logic, 40 cases |
| pfdcp layout: DRC, LVS | 0 errors, match | 0, match | | | `signoff run signoff/pfdcp.toml`, area 60093 um2 |
| Flow setup and hold slack, violations | | | | | not built |

The drawn block counts every divider period exactly in the ten transistor cycles and locks at every corner, its detector and pump meet their gain near zero phase, and its DAC delivers each word's charge within 1.2% of Icp Tvco / 16 a code. The DAC's switches swing between the supplies behind a cascode per bit, so no bias line carries a switch's gate charge, and the block keeps less than 0.6% of Icp Tclk from one cycle to the next. Under the modulator's own words every window lies within 2.8% of its word's charge from a window after a settled cycle, and the model takes each sign's charge per word from those windows, 98.9 to 99.0% of Icp Tvco / 16 for positive words and 100.4 to 100.6% for negative ones. The model agreement (the settling run still takes the schematic's blocks, because the run on the extracted block less its retimer failed its own checks) and the flow stand in `signoff/pending`. The datasheet has every figure of each bench, the extracted block beside the schematic, and the design review (`doc/design_review.rst`) names the test or run that covers each finding.

The closed loop runs as the specification's two runs. The settling run keeps the detector, pump, DAC, filter, tune control and bias on transistors with an event-driven VCO and dividers fitted at the corner, and settles from a 20 ns phase step over 45 to 65 us. The ten cycles run every block on transistors, the extracted pfdcp among them, with the modulator's RTL, started in lock, and count every divider period exactly as the modulator's words give it at every corner, with a correction of the right sign.

## Commands

Both commands install what they need (a Python virtual environment under `build/`) on a fresh machine that has the EDA tools listed below.

```
make loop       # the drawn block's layout, then the closed loop at typical: settling run and ten
                # transistor cycles, prints its figures and writes doc/plots/lock_typical.png
make check      # the layout, the tests, the pending list, and signoff run on every configuration (what CI runs)
```

`make bench BENCH=vco CORNER=slow` runs one bench at one corner while designing. Every target that runs a bench holding pfdcp builds its layout first, and `make loop` and `make phase-noise` copy their plot even when a row misses, then fail with the status of `signoff sim`. Longer runs are make targets whose results are recorded in the notes and block documents, and no CI row runs them: `make loop-whole` (the whole transistor loop through settling, hours of CPU), `make loop-quarter` and `make settling-quarter` (the loop's runs again at a quarter of their step), `make mmd-long` (the divider over the modulator's own sequence), `make phase-noise` (the model's plot of phase noise by source), `make model-split` (the model's rows with the detector and the DAC each from the extraction or the schematic), `make qdac-sequence-quarter` (the DAC under the modulator's own words at a quarter of the step), `make bench BENCH=pfdcp_probe` (the DAC's probe at the bench's step and at a quarter of it), and `make crossings` (the vco, lobuf, pfdcp and tunectl benches at the four crossings of process, supply, temperature and passives, in the datasheet).

Every bench simulates every figure that it prints, at every corner and in every fault's copy, and no run is kept for another. Decks that more than one bench writes live in `sim/` (the detector and DAC runs in `sim/pfdcp_runs.py`, the tune control's sequence in `sim/tunectl_decks.py`, the divider's deck in `sim/mmd_decks.py`). The detector's sweep, the DAC's window charges after settled cycles and the DAC under the modulator's own words run in the model bench, which prints their rows; the pfdcp bench finds the zero of net charge for its spur run with a short search of its own. The loop bench's model agreement and the logic bench's plant run the model's block decks again, since their rows are judged on their own benches.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim (`ivlng.so`) | every bench and the closed loop |
| Icarus Verilog 13 | the modulator in the loop, the logic's bench and reset test |
| Yosys with read_slang | synthesis of the logic for sky130hd |
| Verilator | the modulator's d_cosim image in one of its tests |
| Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb | bench scripts, measurements, the model, tests (installed by `make setup` from `requirements.txt`) |
| the sky130A PDK under `$PDK_ROOT` | device models, the device generators of the drawn block, and the standard cells that stand for the logic's drivers |
| Magic 8.3 and Netgen | the drawn pfdcp (`make layout`), its extraction and LVS through `signoff` |
| KLayout's Python module (`$PYTHON_EXE`) | the layout's picture (`make layout-plot`); `signoff` runs the kit's KLayout DRC deck itself |

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | bias, vco, lobuf, mmd, pfd, cp, qdac, pfdcp, lf, tunectl, and the top `synth`; `pfdcp_core` is pfdcp less its retiming flop |
| `layout/` | the Magic script that draws pfdcp (and pfdcp_core from the same drawing), and the picture's script |
| `rtl/` | the logic: registers, sequencer with band search and trim, lock detector, clock-domain crossings, and the MASH 1-1-1 modulator with its cancellation word |
| `model/` | the phase-domain model, its parameter measurements, and the bit-exact model of the modulator |
| `benches/` | bench scripts run by signoff, the d_cosim wrappers, and the event-driven stand-ins of the settling run |
| `sim/` | measurement code, the deck runner, the decks that several benches write, band search and pump code for the loop bench |
| `signoff/` | the configurations (`needlo.toml` for the synthesizer's rows, `pfdcp.toml` for the drawn block), the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model and the modulator, the logic's bench, and the planted faults |
