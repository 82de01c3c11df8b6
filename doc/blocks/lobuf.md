# lobuf

lobuf halves the VCO clock to give the LO and drives the mixer's 200 fF. A master-slave divide-by-two of clocked-inverter latches with clocked keepers toggles on every rising edge of `clk`, and its inverted output `s2` feeds the master and a buffer of two inverters (2/1 and 8/4 um) into `lo`. A minimum inverter on the buffer's middle node gives `lo_dig` to the logic's counter.

The latches are clocked as in the mmd cells. A minimum inverter restores the VCO edge, a long-channel delay pair follows it, and a NAND and a NOR of the two give the master's and the slave's phases, so the master is shut before the slave opens and the slave before the master opens (block page of mmd, and the note on the flops at the VCO rate that raced through on slow clock edges).

The duty cycle depends only on the difference between the rising and the falling delay from `clk` to `lo`, against a 36.6 ns LO period, so the mismatch of a few devices moves it by hundredths of a percent.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | clock input | VCO clock, rising edges active; one 0.84/0.42 inverter |
| lo | output | LO at half the clock, into the mixer's 200 fF |
| lo_dig | output | copy of the LO for the logic's counter |

## Testbench

`benches/lobuf.py` drives `clk` from a replica of the VCO's output stage through 3 kOhm, with the loop's 15 fF wire and the clock inputs of mmd and pfd, which gives a 10 to 90% rise of about 0.2 ns. `lo` carries 200 fF and `lo_dig` a kit flip-flop's clock pin. The clock runs 24 cycles at 54.6 MHz and 12 at 60 MHz. Duty, power and edges are measured over 16 cycles at 54.6 MHz after 8 settling cycles, and both LO outputs must run at half the clock at both frequencies. The run is made at a 300 ps largest step and again at 75 ps, and the bench fails when the two duty figures differ by more than 2% of their value.

| Figure | Meaning |
|---|---|
| duty_pct | high share of each `lo` period at vdd/2, at 300 ps (the row, 48 to 52% on every mismatch sample) |
| duty_quarter_pct, duty_spread_pct | the same at 75 ps, and the difference between the two |
| power_uw | lobuf supply with its load |
| lo_edge_ps | the slower of the mean 10 to 90% rise and fall of `lo` |
| clk_edge_ps | mean 10 to 90% rise of `clk` |
| hold_margin_ps | least time from the master being shut to `s2` leaving its rail by 20% |
| through_margin_ps | least time from the slave being shut to the master node leaving its rail by 20% |

## Results

Schematic (transistors) with 20 mismatch samples at each corner, from `signoff sim signoff/needlo.toml lobuf --corner CORNER`. Each entry is the range over the samples. The margins are the lesser of the two steps' values.

| Corner | duty_pct at 300 ps | duty_pct at 75 ps | largest spread (%) | power_uw | lo_edge_ps | clk_edge_ps | hold_margin_ps | through_margin_ps |
|---|---|---|---|---|---|---|---|---|
| typical | 50.00 to 50.33 | 50.05 to 50.23 | 0.24 | 30.7 to 31.1 | 328 to 355 | 203 to 209 | 324 or more | 224 or more |
| slow | 50.05 to 50.43 | 50.06 to 50.31 | 0.37 | 27.9 to 28.2 | 402 to 483 | 216 to 224 | 433 or more | 295 or more |
| fast | 49.96 to 50.14 | 49.95 to 50.27 | 0.32 | 33.6 to 34.0 | 267 to 307 | 191 to 201 | 260 or more | 143 or more |

At the crossings the bench was run once without mismatch, by `signoff sim signoff/needlo.toml lobuf --samples 0` with `--corner slow --at temp=-40` and `--corner fast --at temp=85 --at vdd=1.71`. lobuf holds no resistor or capacitor of the kit, so the crossing of passives against transistors does not bear on it.

| Crossing | duty_pct at 300 ps | duty_pct at 75 ps | power_uw | lo_edge_ps | hold_margin_ps | through_margin_ps |
|---|---|---|---|---|---|---|
| ss, high R and C, 1.71 V, -40 C | 50.27 | 50.16 | 27.2 | 451 | 447 | 305 |
| ff, low R and C, 1.71 V, 85 C | 50.22 | 50.09 | 29.4 | 365 | 340 | 262 |

Each run takes 12 CPU seconds, so a corner with 20 samples takes about 4 CPU minutes.
