# mmd: program word read across the logic's update

## Design

The divider is a chain of four static-CMOS 2/3 cells. Each cell holds two flip-flops clocked by the rising edge of its input (`clk` for the first cell, the previous cell's `f` for the others). With `mi` the next cell's `mo` (tied high in the last cell), the next states are

    f  <- not f and not (mo and p)
    mo <- f and mi

so a cell divides by two, and by three once per output cycle of the chain when its `p` is high. The output period is 16 + P clock periods with P = p3..p0.

## Failure

The first version took `out` from the first cell's `mo`, which is the usual output of this chain. A zero-delay cycle model of the chain showed that the cells then read their `p` bits on clock edges 1 to 8 after `out` rises, and always read p0 on edge 1. The logic sets a new word one retimed clock plus a few ns after `out` rises (about 22 ns at 54.6 MHz, against 18.3 ns for edge 1). p0 was therefore read from the old word and the upper bits from the new one, and the period took a ratio that belonged to neither word.

## Cause

The mod signal travels from the last cell to the first, so the first cell's `mo` is the last to rise. Every read follows it within eight clock edges, and the first read follows it by one.

## Fix

`out` is now buffered from the third cell's `mo`, which rises three clock edges before the first cell's. The reads move to edges 4 to 11 after `out` rises.

| Bit | Read on clock edge after `out` rises |
|---|---|
| p0 | 4 |
| p1 | 4 + p0 |
| p2 | 4 + p0 + 2 p1 |
| p3 | 4 + p0 + 2 p1 + 4 p2 |

A word that reaches the `p` pins before the setup time of edge 4 sets the period that this `out` edge opens. A word that arrives after edge 11 sets the following period, whole. A change between the two gives a mixed ratio and must be avoided. The logic's update at one clock plus a few ns lies well inside the first range. The rise of `out` still comes one flop delay and two buffers after a clock edge, and its high time grows from 4 to 7 clock periods (73 ns or more at 54.6 MHz), which the retiming flop samples easily.

The first mmd testbench set each word 4 ns after one clock period past the `out` rise, checked every ratio from 16 to 31 at 54.6 MHz and at 60 MHz, and searched the latest delay at the pins that a full-word step (P = 7 to 8, every bit changing) still met.

## Results

Transistor-level schematic of the first version, with transmission-gate flops, from `signoff sim signoff/needlo.toml mmd --corner typical,slow,fast`. The window is the pin delay of the last step that was taken, so it lies within the search resolution (1.4 ns) below the true limit. The cells have since been rebuilt (note on the flops that raced through on slow clock edges), and the present bench and its figures are described in the block's page.

| Corner | ratio_errors | power_uw (P = 11) | out_delay_ns | out_width_ns | p_window_ns |
|---|---|---|---|---|---|
| typical | 0 | 10.05 | 0.95 | 73.2 | 71.8 |
| slow | 0 | 9.18 | 1.30 | 73.3 | 71.8 |
| fast | 0 | 10.92 | 0.73 | 73.2 | 71.7 |
