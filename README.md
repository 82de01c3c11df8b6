# needlo

needlo is a fractional-N LO synthesizer IP for the 27 MHz transceiver of a wireless mouse and keyboard, on SKY130 at 1.8 V. A five-stage current-starved ring VCO runs at 53.0 to 54.6 MHz and a master-slave divider halves it to the 26.50 to 27.30 MHz LO that drives the mixer's 200 fF. The loop is a type-II charge-pump PLL on a 2 MHz reference, with a multi-modulus divider of four static-CMOS 2/3 cells set every reference cycle by a dithered 20-bit MASH 1-1-1 modulator. A 6-bit current DAC made from the pump's own programmed current removes the modulator's accumulated quantization charge in the same reference cycle, and a band search with a pump-current trim is to hold the loop gain over process, supply and temperature (the logic that runs them is not built yet). Transmit FSK steps the fractional word.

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

Every analog block is a hand-written SPICE subcircuit in `analog/`, the modulator is SystemVerilog in `rtl/`, and the closed loop runs the RTL inside ngspice through d_cosim. The datasheet is `doc/datasheet.md`, the design review `doc/design_review.rst`, and design failures with their fixes are in `doc/notes/`.

## Results

Each figure names the run that made it. "Schematic" means the transistor-level blocks of `analog/` with junction areas and estimated wire loads; no block is drawn yet, and the phase-domain model is not built yet. The full list of open rows is `signoff/pending`.

| Row | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| VCO range, low end of the bands' cover (MHz) | at most 53.0 | 26.13 | 22.12 | 30.03 | schematic, bench vco |
| VCO range, high end (MHz) | at least 54.6 | 124.17 | 93.26 | 158.98 | schematic, bench vco |
| Least overlap of adjacent bands (%) | at least 10 | 71.8 | 48.8 | 73.6 | schematic, bench vco |
| LO duty cycle, 20 mismatch samples (%) | 48 to 52 | 49.86 to 49.96 | 49.79 to 50.00 | 49.78 to 49.95 | schematic, bench lobuf |
| Band-search voltage (V) | 0.70 to 1.00 | 0.846 | 0.804 | 0.888 | schematic, bench tunectl |
| Analog supply power, last 4 of 10 reference cycles (mW) | at most 1.0, stretch 0.75 | 0.363 | 0.291 | 0.314 | schematic, bench loop; at typical and fast the loop was not in lock (see below) |
| Mean LO frequency error over 40 us (ppm) | at most 37 | not measured | not measured | not measured | the whole transistor run takes about three hours a corner and has not been made |
| Feedback periods counted wrong in the ten cycles | | 9 of 12 | 0 of 11 | 13 of 13 | schematic, bench loop |
| Bandwidth, phase margin, lock time, jitter, FSK deviation, model agreement | | | | | not built: the phase-domain model |
| Reference spur | at most -35 dBc | | | | not built: the spur measurement, and the pfdcp layout |

The vco, lobuf and tunectl figures come from one run of `.ci/run` (`signoff run signoff/needlo.toml`) in a clean clone of revision 26ee665, and the slow and fast loop figures from a run of `.ci/run` on revision 4d7fc50, all on an 8-core machine and with the same circuits. The typical loop figures come from a run of `.ci/run` on revision 9db03f0, where the bench's power window ends at the waveform's last point; the run on 4d7fc50 had stopped there. The datasheet has the other figures of each bench, the crossings and the block budgets.

The closed loop is not signed off. Every block runs on transistors in it, with the modulator's RTL, but CI runs only ten reference cycles from the 20 ns step. At slow those cycles count every divider period exactly as the modulator's words give it. At typical and fast the VCO's output dropped an edge, the divider missed a feedback edge and the loop ran away, so no figure of the loop at those corners describes lock. The causes and what stays open are in `doc/notes/` and `signoff/pending`.

## Commands

Both commands install what they need (a Python virtual environment under `build/`) on a fresh machine that has the EDA tools listed below.

```
make loop       # closed loop on transistors at typical, ten reference cycles from the 20 ns step:
                # prints its figures and writes doc/plots/lock_typical.png
make check      # the tests, the pending list, and signoff run on every configuration (what CI runs)
```

`make bench BENCH=vco CORNER=slow` runs one bench at one corner while designing. `make bench BENCH=loop_whole` runs the whole transistor loop through settling and the 40 us average, which takes hours.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim (`ivlng.so`) | every bench and the closed loop |
| Icarus Verilog 13 | the modulator in the loop and its tests |
| Yosys with read_slang | synthesis check of the modulator |
| Verilator | the modulator's d_cosim image in one of its tests |
| Python 3.11 with NumPy, SciPy, Matplotlib and pytest | bench scripts, measurements, tests (installed by `make setup` from `requirements.txt`) |
| the sky130A PDK under `$PDK_ROOT` | device models and the standard cells that stand for the logic's drivers |

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | bias, vco, lobuf, mmd, pfd, cp, qdac, pfdcp, lf, tunectl, and the top `synth` |
| `rtl/` | the MASH 1-1-1 modulator with its cancellation word |
| `model/` | bit-exact Python model of the modulator |
| `benches/` | bench scripts run by signoff, the d_cosim wrapper, and behavioural stand-ins for the plan's fallback run |
| `sim/` | measurement code, the deck runner, band search and pump code for the loop bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the modulator, and the planted faults |
