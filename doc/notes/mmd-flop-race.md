# Flops at the VCO rate raced through on slow clock edges

## What failed

In the loop deck with `xtrtol=7` the third 2/3 cell's flop toggled on two consecutive edges of its own clock, and the divider counted 27, 24, 40, 26 and 20 VCO cycles where the words gave 27, 27, 28, 26 and 28. With ngspice's default tolerances the same deck counted right, so the count hung on how finely the simulator resolved the clock edges.

## Cause

Every flop at the VCO rate (the eight flops of the four 2/3 cells, the four flops of the retiming flop and window in pfd, and the divide-by-two in lobuf) was a transmission-gate master-slave flop whose two clock phases were its clock input inverted once and twice. Both phases followed the slope of that input, and the three later 2/3 cells are clocked by the previous cell's `f`, a minimum inverter output. While both phases lay between the rails, both transmission gates conducted, so a level could pass the master and the slave on one edge, and the slave's output could reach the master before it was shut. Nothing in the circuit bounded that overlap against the path through the latches, so the outcome depended on where the simulator put its points on each edge.

## Fix

Every such flop is now built from clocked-inverter (C2MOS) latches with clocked keepers, and each group of flops has a local clock of its own:

- a minimum inverter `x` on the clock input, whose light load restores a slow edge;
- a delay pair `xa`, `xd` behind it;
- `mp = nand(x, xd)` and its inverse `mn` for the master, `sn = nor(x, xd)` and its inverse `sp` for the slave.

On the rising clock edge `mp` rises at once through the NAND's parallel pull-up and `mn` follows one inverter later, while `sn` can rise only once `xd` has fallen and then through the NOR's series pull-up. The master is therefore shut before the slave opens. On the falling edge the NOR's parallel pull-down shuts the slave at once and the NAND's series pull-down opens the master only after `xd`. The dead time is about one gate delay, and any path from a clock edge through one latch and back, or through both latches, adds at least one clocked stage to it. The race no longer depends on the edge at the clock input or on the simulator's step.

The 2/3 cells merge their logic into the masters (a clocked AOI for `f`, a clocked NAND for `mo`). The window generator in pfd registers `fa and not cq` in its fourth flop, which gives the same two-period window as before with two NAND gates fewer.

## Check

The mmd bench clocks the divider from a replica of the VCO's output stage through 3 kOhm, which slows the clock's rise to about 0.2 ns, and loads `out` with the pfd. For every flop group it prints the time from a master being shut to the first change of a master input (`hold_margin_ps`) and from a slave being shut to the first change of a master node (`through_margin_ps`), at the bench's step and at a quarter of it. The lobuf bench prints the same two figures. Both must be positive, and the block pages of mmd and lobuf give them at every corner and crossing.

At the three corners and at the ss cold and ff hot crossings, with clock edges of 188 to 221 ps, every period counted right at both steps, the least margins in the mmd cells were 117 ps (hold, fast) and 145 ps (through, fast), and those of pfd 224 ps or more. lobuf's were 143 ps or more over 20 mismatch samples at each corner.
