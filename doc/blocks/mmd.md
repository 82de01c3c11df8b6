# mmd

The multi-modulus divider divides the VCO clock by 16 + P, where P is the 4-bit word `p3..p0` from the modulator, so the loop's ratios 23 to 31 are P = 7 to 15. It is a chain of four static-CMOS 2/3 cells, the first clocked by `clk` and each of the others by the previous cell's `f`. With `mi` the next cell's `mo` (tied high in the last cell), each cell computes

    f  <- not (f or (mo and p))
    mo <- f and mi

on the rising edge of its clock, so it divides by two, and by three once per output cycle of the chain when its `p` is high. `out` is buffered from the third cell's `mo`, so that every program bit is read 4 to 11 clock edges after `out` rises (note on the program word read across the logic's update).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | clock input | VCO clock, rising edges active; one 0.84/0.42 inverter |
| p0 to p3 | logic input | program word P, p0 the LSB; each drives two gates of one cell's master |
| out | output | rising edge once every 16 + P clock periods, high for 4 to 7 periods; drives the retiming flop in pfd |

## Flops and their clocks

Each cell holds two master-slave flops built from clocked-inverter (C2MOS) latches with clocked keepers, so the cell is static at any clock rate. The logic is merged into the masters: a clocked AOI forms `f`'s next state and a clocked NAND forms `mo`'s.

Each cell makes its own four clock phases from its clock input. A minimum inverter `x` restores the edge, a pair of long-channel inverters delays it to `xd`, and a NAND and a NOR of `x` and `xd` give the master's phases (`mp`, and `mn` through an inverter) and the slave's (`sn`, and `sp` through an inverter). On a rising edge the master is shut before the slave opens, and on a falling edge the slave is shut before the master opens, each by the delay of the long-channel pair. No level can therefore pass both latches in one edge, and no output can reach a master before it is shut, whatever the slope at the clock input and whatever the simulator's step. The retiming flop and the window in pfd and the divide-by-two in lobuf use the same clocking.

The design failure that led to this clocking is described in the note on the flops at the VCO rate that raced through on slow clock edges.

## Testbench

`benches/mmd.py` (cells mmd and pfd) drives the divider as the loop does.

- The clock is a replica of the VCO's output stage (1/0.5 and 3/1.5 inverters) fed by a 54.6 MHz source with 150 ps edges, followed by 3 kOhm. `clk` carries the loop's 15 fF wire and the inputs of lobuf and pfd. Its 10 to 90% rise is 188 to 221 ps at the three corners, longer than the VCO bench's own edges (0.17 ns rise at typical).
- `out` drives a pfd with its retiming flop and window, with 5 fF of wire, and `fb` drives the input of the logic's clock pin. `ref` is held low.
- The words reach the `p` pins through kit `buf_2` cells. Each word changes 0.3 ns after the rising edge of `fb` that opens its period, the delay of the logic's bridge and d_cosim in the loop, with a 150 ps edge.
- The supplies are at full voltage from the start and every slave's state is set by `.ic`, so runs at different steps start alike. A first run holds the modulator's reset word (P = 11) and finds a regular `fb` edge. The main run then sets the words 23, 24, ..., 31, 23, 31, so that every ratio and the largest steps in both directions (31 to 23 and 23 to 31) occur. It runs once at the loop deck's largest step (0.37 ns, default trtol) and once at a quarter of it, with the same stimulus.
- Every period of `fb` and of `out` is counted in rising `clk` edges and compared with its word.

`make mmd-long CORNER=...` runs the same bench with 28 periods of the modulator's own sequence on the reset channel (27 + 125829 / 2^20) added, 39 periods at each step.

| Figure | Meaning |
|---|---|
| ratio_errors | periods whose count differs from the word, missing periods included, the larger of the counts in `fb` and in `out`, summed over both steps (the row, max 0) |
| periods_checked | periods compared, both steps together |
| step_ns, quarter_step_ns | the two largest steps |
| out_delay_ns | median delay from a rising `clk` crossing to the next rising `out` crossing, both at vdd/2 |
| fb_delay_ns | the same to `fb`, through the retiming flop |
| win_delay_ns | the same to `win` |
| window_ns | median high time of `win` (two clock periods, 36.6 ns) |
| out_width_ns | shortest high time of `out` |
| clk_edge_ps | mean 10 to 90% rise of `clk` |
| power_uw, pfd_power_uw | mmd and pfd supply over the period of ratio 27 |
| hold_margin_ps | over all cells, least time from a master being shut (`mn` within 20% of vss) to a master input (`f`, `mo`) leaving its rail by 20% |
| through_margin_ps | over all cells, least time from a slave being shut (`sp` within 20% of vdd) to a master node leaving its rail by 20% |
| pfd_hold_margin_ps, pfd_through_margin_ps | the same for the four flops of pfd |
| median_step_ps | median time step after the first `fb` edge |
| delay_spread_pct | largest difference of out_delay, fb_delay, win_delay and window between the two steps |
| cpu_s | ngspice CPU time of the bench |

The figures of the quarter-step run carry `_quarter` in their names.

## Results

Schematic (transistors), from `signoff sim signoff/needlo.toml mmd --corner CORNER`, and at the crossings from the same command with `--corner slow --at temp=-40` and `--corner fast --at temp=85 --at vdd=1.71`. The delays and the window are the quarter-step values, and the spread is their largest difference from the bench's step. Each margin is the lesser of the two steps' values (hold, then through). CPU is the ngspice time of the whole bench.

| Run | ratio_errors | out_delay_ns | fb_delay_ns | win_delay_ns | window_ns | spread (%) | power_uw | pfd_power_uw | mmd margins (ps) | pfd margins (ps) | clk_edge_ps | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 of 22 | 2.350 | 0.972 | 0.918 | 36.56 | 1.5 | 19.3 | 14.3 | 265, 191 | 348, 335 | 200 to 204 | 16.3 |
| slow | 0 of 22 | 3.129 | 1.301 | 1.237 | 36.53 | 4.1 | 17.6 | 13.1 | 278, 262 | 472, 441 | 220 to 221 | 12.6 |
| fast | 0 of 22 | 1.802 | 0.711 | 0.688 | 36.56 | 4.4 | 21.0 | 15.7 | 117, 145 | 246, 224 | 188 to 199 | 17.0 |
| ss, high R and C, 1.71 V, -40 C | 0 of 22 | 3.148 | 1.267 | 1.207 | 36.51 | 3.0 | 16.5 | 12.3 | 229, 240 | 458, 424 | 214 to 216 | 16.0 |
| ff, low R and C, 1.71 V, 85 C | 0 of 22 | 2.181 | 0.925 | 0.883 | 36.56 | 4.0 | 19.4 | 14.4 | 236, 209 | 339, 325 | 203 to 206 | 13.2 |

mmd and pfd hold no resistor or capacitor of the kit, so the crossing of passives against transistors does not bear on them and was not run. Every period counted exactly as its word at both steps, in every run. The power is well inside the budgets (150 uW for mmd at 54.6 MHz, 40 uW for pfd), and pfd_power_uw includes the idle detector. The window is two clock periods (36.6 ns) in every run.

The counts do not depend on the step between 0.37 and 0.0925 ns with ngspice's default trtol of 7 (the bench has no XSPICE part), so a loop deck that keeps these blocks can run at a largest step of 0.37 ns with trtol 7 (`xtrtol=7`) as far as the divider's count is concerned. The delays do depend on it. At 0.37 ns `out_delay_ns` is 4.1% long at slow and `fb_delay_ns` 4.4% long at fast, so the delays for a behavioural stand-in are to be taken at the quarter step.

The long run at typical (`make mmd-long`, 39 periods at each step with the modulator's own sequence) counted all 78 periods right, with the same delays and margins as the short run, in 43.6 CPU minutes.

The bench takes about 13 to 17 CPU minutes a corner, about two thirds of it in the quarter-step run, because each of its 111,000 time points (typical) evaluates about 460 transistors, at about 9 ms a point. The two steps run side by side, each in a process of its own, so the bench's wall time is about that of the quarter-step run.
