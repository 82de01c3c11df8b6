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
LOOP_ROWS| Bandwidth, phase margin, lock time, jitter, FSK deviation, model agreement | | | | | not built: the phase-domain model |
| Reference spur | at most -35 dBc | | | | not built: the spur measurement, and the pfdcp layout |

The block figures come from one run of `.ci/run` (`signoff run signoff/needlo.toml`) in a clean clone of revision 26ee665, on an 8-core machine. The blocks have not changed since. The datasheet has the other figures of each bench, the crossings and the block budgets.

## Commands

Both commands install what they need (a Python virtual environment under `build/`) on a fresh machine that has the EDA tools listed below.

```
make loop       # closed loop on transistors at typical (about 90 minutes of CPU): prints its figures, writes doc/plots/lock_typical.png
make check      # the tests, the pending list, and signoff run on every configuration (what CI runs)
```

`make bench BENCH=vco CORNER=slow` runs one bench at one corner while designing.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim (`ivlng.so`) | every bench and the closed loop |
| Icarus Verilog 13 | the modulator in the loop and its tests |
| Yosys with read_slang | synthesis check of the modulator |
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
