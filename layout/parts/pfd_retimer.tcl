load pfd_retimer -force

# channel tracks on metal2, and the bottom of the p gate pads (row)
# the phases alternate with the local tracks, so that no two phases lie side by side
array set retimer {
  mn 4.50 m0 4.92 sn 5.34 m1 5.76
  mp 6.18 m2 6.60 sp 7.02 m3 7.44
  landing 7.92 row 8.32
}

proc retimer_rect {layer x1 y1 x2 y2} {
  rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

# p above n, gate pads facing the channel: n pads end at 4.155
proc retimer_pair {name x pw nw l} {
  global retimer
  dev sky130_fd_pr__pfet_01v8 ${name}_p $x [expr {$retimer(row) + 0.76 + ($pw - 0.84) / 2}] w $pw l $l nf 1 guard 0 topc 0 botc 1
  dev sky130_fd_pr__nfet_01v8 ${name}_n $x [expr {3.5 + (0.84 - $nw) / 2}] w $nw l $l nf 1 guard 0 topc 1 botc 0
}

# inner edge of a source or drain strip
proc retimer_inner {l} { expr {$l / 2 + 0.03} }

# centre of a channel wire that clears the gate pad
proc retimer_offset {l} { expr {$l > 0.2 ? 0.505 : 0.42} }

proc retimer_via {x y} {
  retimer_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  retimer_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  retimer_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# minimum width between the via pads, to keep the phase wires' coupling down
proc retimer_track {y x1 x2} {
  retimer_rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.07}] [expr {$x2 + 0.16}] [expr {$y + 0.07}]
}

# gate wire; a gate on a track gets a via there
proc retimer_gate {x y1 y2 args} {
  retimer_rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
  foreach y $args { retimer_via $x $y }
}

proc retimer_gate_through {x args} {
  global retimer
  retimer_gate $x 4.0 [expr {$retimer(row) + 0.15}] {*}$args
}

proc retimer_gate_p {x y} {
  global retimer
  retimer_gate $x [expr {$y - 0.16}] [expr {$retimer(row) + 0.15}] $y
}

proc retimer_gate_n {x y} { retimer_gate $x 4.0 [expr {$y + 0.16}] $y }

# n gate led over to the free right slot, where the p gate above takes the other phase;
# the slot is centred between the two gate wires to keep the phases' coupling down
proc retimer_gate_n_aside {x y} {
  retimer_rect metal1 [expr {$x - 0.13}] 3.925 [expr {$x + 0.655}] 4.185
  retimer_rect metal1 [expr {$x + 0.395}] 3.925 [expr {$x + 0.655}] [expr {$y + 0.16}]
  retimer_via [expr {$x + 0.525}] $y
}

# source or drain wire into the channel, side -1 left or 1 right
proc retimer_drain {x side l y1 y2 args} {
  global retimer
  set row $retimer(row)
  set c [expr {$x + $side * [retimer_offset $l]}]
  set inner [expr {$x + $side * [retimer_inner $l]}]
  set outer [expr {$c + $side * 0.13}]
  set a [expr {min($inner, $outer)}]
  set b [expr {max($inner, $outer)}]
  retimer_rect metal1 [expr {$c - 0.13}] $y1 [expr {$c + 0.13}] $y2
  if {$y1 < 4} { retimer_rect metal1 $a 3.55 $b 3.765 }
  if {$y2 > $row} { retimer_rect metal1 $a [expr {$row + 0.435}] $b [expr {$row + 0.65}] }
  foreach y $args { retimer_via $c $y }
}

proc retimer_drain_through {x side l args} {
  global retimer
  retimer_drain $x $side $l 3.55 [expr {$retimer(row) + 0.65}] {*}$args
}

proc retimer_drain_p {x side l y} {
  global retimer
  retimer_drain $x $side $l [expr {$y - 0.16}] [expr {$retimer(row) + 0.65}] $y
}

proc retimer_drain_n {x side l y} { retimer_drain $x $side $l 3.55 [expr {$y + 0.16}] $y }

proc retimer_strip {x side l} {
  set inner [expr {$x + $side * [retimer_inner $l]}]
  set outer [expr {$inner + $side * 0.23}]
  list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
}

proc retimer_vdd {x side l} {
  global retimer
  lassign [retimer_strip $x $side $l] a b
  retimer_rect metal1 $a [expr {$retimer(row) + 0.5}] $b [expr {$retimer(row) + 3.0}]
}

proc retimer_vss {x side l} {
  lassign [retimer_strip $x $side $l] a b
  retimer_rect metal1 $a 0.5 $b 3.7
}

# series node between the right strip of one column and the left strip of the next
proc retimer_strap_p {x1 x2 {l1 0.15} {l2 0.15}} {
  global retimer
  set y1 [expr {$retimer(row) + 0.5}]
  set y2 [expr {$retimer(row) + 2.3}]
  set y3 [expr {$retimer(row) + 2.53}]
  lassign [retimer_strip $x1 1 $l1] a1 b1
  lassign [retimer_strip $x2 -1 $l2] a2 b2
  retimer_rect metal1 $a1 $y1 $b1 $y3
  retimer_rect metal1 $a2 $y1 $b2 $y3
  retimer_rect metal1 $a1 $y2 $b2 $y3
}

proc retimer_strap_n {x1 x2 {l1 0.15} {l2 0.15}} {
  lassign [retimer_strip $x1 1 $l1] a1 b1
  lassign [retimer_strip $x2 -1 $l2] a2 b2
  retimer_rect metal1 $a1 2.55 $b1 3.7
  retimer_rect metal1 $a2 2.55 $b2 3.7
  retimer_rect metal1 $a1 2.55 $b2 2.78
}

# rails of a sub-cell, which also put its lower left corner at the origin
proc retimer_rails {width} {
  retimer_rect metal2 0 0 $width 1.0
  retimer_rect metal2 0 1.5 $width 2.5
}

# taps, straps and labelled rails of the whole row
proc retimer_power {width row} {
  retimer_rails $width
  retimer_rect metal1 0.3 0.15 [expr {$width - 0.3}] 0.85
  retimer_rect via1 0.5 0.37 [expr {$width - 0.5}] 0.63
  retimer_rect psubdiff 1.6 0.35 [expr {$width - 1.6}] 0.65
  retimer_rect psubdiffcont 1.75 0.415 [expr {$width - 1.75}] 0.585
  retimer_rect locali 1.6 0.35 [expr {$width - 1.6}] 0.65
  retimer_rect viali 1.75 0.415 [expr {$width - 1.75}] 0.585
  retimer_rect nwell 1.5 [expr {$row - 0.2}] [expr {$width - 1.5}] [expr {$row + 3.5}]
  retimer_rect nsubdiff 1.8 [expr {$row + 2.95}] [expr {$width - 1.8}] [expr {$row + 3.25}]
  retimer_rect nsubdiffcont 2.05 [expr {$row + 3.015}] [expr {$width - 2.05}] [expr {$row + 3.185}]
  retimer_rect locali 1.9 [expr {$row + 2.95}] [expr {$width - 1.9}] [expr {$row + 3.25}]
  retimer_rect viali 2.05 [expr {$row + 3.015}] [expr {$width - 2.05}] [expr {$row + 3.185}]
  retimer_rect metal1 0.3 [expr {$row + 2.8}] [expr {$width - 0.3}] [expr {$row + 3.4}]
  # vdd down the two sides to its rail
  foreach x [list 0.3 [expr {$width - 0.9}]] {
    retimer_rect metal1 $x 1.55 [expr {$x + 0.6}] [expr {$row + 3.4}]
    retimer_rect via1 [expr {$x + 0.1}] 1.75 [expr {$x + 0.5}] 2.25
  }
  pin vss metal2 0 0 $width 1.0
  pin vdd metal2 0 1.5 $width 2.5
}

# a port, dropped on metal2 over the p row onto the wire below
proc retimer_pin {name x} {
  global retimer
  set y $retimer(landing)
  retimer_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  retimer_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $retimer(height)
  pin $name metal2 [expr {$x - 0.15}] [expr {$retimer(height) - 0.6}] [expr {$x + 0.15}] $retimer(height)
}

# master keeper, slave and output stage, first column at x; the master drives m one column left
proc retimer_flop_body {x} {
  global retimer
  foreach column {c3 c4 c5 c6 c7 c8 c9 c10} j {0 1 2 3 4 5 6 7} {
    set $column [expr {$x + 1.05 * $j}]
  }

  # master keeper, clocked
  retimer_pair h2 $c3 0.42 0.42 0.15
  retimer_gate_p $c3 $retimer(mn)
  retimer_gate_n_aside $c3 $retimer(mp)
  retimer_drain_through $c3 -1 0.15 $retimer(m0)
  retimer_strap_p $c3 $c4
  retimer_strap_n $c3 $c4
  retimer_pair h1 $c4 0.42 0.42 0.15
  retimer_gate_through $c4 $retimer(m1)
  retimer_vdd $c4 1 0.15
  retimer_vss $c4 1 0.15

  # master keeper inverter
  retimer_pair k $c5 0.84 0.42 0.15
  retimer_gate_through $c5 $retimer(m0)
  retimer_vdd $c5 -1 0.15
  retimer_vss $c5 -1 0.15
  retimer_drain_through $c5 1 0.15 $retimer(m1)

  # slave clocked inverter
  retimer_pair s1 $c6 0.84 0.42 0.15
  retimer_gate_through $c6 $retimer(m0)
  retimer_vdd $c6 -1 0.15
  retimer_vss $c6 -1 0.15
  retimer_strap_p $c6 $c7
  retimer_strap_n $c6 $c7
  retimer_pair s2 $c7 0.84 0.42 0.15
  retimer_gate_p $c7 $retimer(sp)
  retimer_gate_n $c7 $retimer(sn)
  retimer_drain_through $c7 1 0.15 $retimer(m0)

  # slave keeper, clocked
  retimer_pair j2 $c8 0.42 0.42 0.15
  retimer_gate_p $c8 $retimer(sn)
  retimer_gate_n_aside $c8 $retimer(sp)
  retimer_drain_through $c8 -1 0.15 $retimer(m0)
  retimer_strap_p $c8 $c9
  retimer_strap_n $c8 $c9
  retimer_pair j1 $c9 0.42 0.42 0.15
  retimer_gate_through $c9 $retimer(m1)
  retimer_vdd $c9 1 0.15
  retimer_vss $c9 1 0.15

  # output inverter
  retimer_pair q $c10 0.84 0.42 0.15
  retimer_gate_through $c10 $retimer(m0)
  retimer_vdd $c10 -1 0.15
  retimer_vss $c10 -1 0.15
  retimer_drain_through $c10 1 0.15 $retimer(m1)

  # m, q and the keeper nodes
  retimer_track $retimer(m0) [expr {$x - 0.63}] $c6
  retimer_track $retimer(m0) [expr {$c7 + 0.42}] $c10
  retimer_track $retimer(m1) $c4 [expr {$c5 + 0.42}]
  retimer_track $retimer(m1) $c9 [expr {$c10 + 0.42}]
}

# clocked flop: d on the first gate wire, q on the last, its complement on the second last
load ret_flop -force
retimer_rails 10.5
retimer_pair m1 0.525 0.84 0.42 0.15
retimer_gate_through 0.525
retimer_vdd 0.525 -1 0.15
retimer_vss 0.525 -1 0.15
retimer_strap_p 0.525 1.575
retimer_strap_n 0.525 1.575
retimer_pair m2 1.575 0.84 0.42 0.15
retimer_gate_p 1.575 $retimer(mp)
retimer_gate_n 1.575 $retimer(mn)
retimer_drain_through 1.575 1 0.15 $retimer(m0)
retimer_flop_body 2.625

# window flop: a clocked nand of fa (second gate wire) and cqb (first) in the master
load ret_window -force
retimer_rails 11.55
retimer_pair mb 0.525 0.84 0.42 0.15
retimer_gate_through 0.525
retimer_vdd 0.525 -1 0.15
retimer_vss 0.525 -1 0.15
retimer_drain_p 0.525 1 0.15 $retimer(m0)
retimer_strap_n 0.525 1.575
retimer_pair ma 1.575 0.84 0.42 0.15
retimer_gate_through 1.575
retimer_vdd 1.575 -1 0.15
retimer_drain_p 1.575 1 0.15 $retimer(m0)
retimer_strap_p 1.575 2.625
retimer_strap_n 1.575 2.625
retimer_track $retimer(m0) 0.945 1.995
retimer_pair mc 2.625 0.84 0.42 0.15
retimer_gate_p 2.625 $retimer(mp)
retimer_gate_n 2.625 $retimer(mn)
retimer_drain_through 2.625 1 0.15 $retimer(m0)
retimer_flop_body 3.675

load pfd_retimer
set retimer(width) 62.6
set retimer(height) [expr {$retimer(row) + 3.8}]

# power
retimer_power $retimer(width) $retimer(row)

# clock phases
retimer_pair x 2.2 0.84 0.42 0.15
retimer_gate_through 2.2
retimer_vdd 2.2 -1 0.15
retimer_vss 2.2 -1 0.15
retimer_drain_through 2.2 1 0.15 $retimer(m0)

retimer_pair xa 3.45 0.84 0.42 0.5
retimer_gate_through 3.45 $retimer(m0)
retimer_vdd 3.45 -1 0.5
retimer_vss 3.45 -1 0.5
retimer_drain_through 3.45 1 0.5 $retimer(m1)

retimer_pair xd 4.85 0.84 0.42 0.5
retimer_gate_through 4.85 $retimer(m1)
retimer_vdd 4.85 -1 0.5
retimer_vss 4.85 -1 0.5
retimer_drain_through 4.85 1 0.5 $retimer(m2)

retimer_pair mpa 6.2 1.68 0.84 0.15
retimer_gate_through 6.2 $retimer(m0)
retimer_vdd 6.2 -1 0.15
retimer_drain_p 6.2 1 0.15 $retimer(mp)
retimer_drain_n 6.2 -1 0.15 $retimer(mp)
retimer_strap_p 6.2 7.25
retimer_strap_n 6.2 7.25
retimer_pair mpb 7.25 1.68 0.84 0.15
retimer_gate_through 7.25 $retimer(m2)
retimer_vdd 7.25 1 0.15
retimer_vss 7.25 1 0.15

retimer_pair mn 8.3 1.68 0.84 0.15
retimer_gate_through 8.3 $retimer(mp)
retimer_vdd 8.3 -1 0.15
retimer_vss 8.3 -1 0.15
retimer_drain_through 8.3 1 0.15 $retimer(mn)

retimer_pair sna 9.35 1.68 0.84 0.15
retimer_gate_through 9.35 $retimer(m0)
retimer_vdd 9.35 -1 0.15
retimer_vss 9.35 -1 0.15
retimer_drain_n 9.35 1 0.15 $retimer(sn)
retimer_strap_p 9.35 10.4
retimer_strap_n 9.35 10.4
retimer_pair snb 10.4 1.68 0.84 0.15
retimer_gate_through 10.4 $retimer(m2)
retimer_drain_p 10.4 1 0.15 $retimer(sn)
retimer_vss 10.4 1 0.15

retimer_pair sp 11.45 1.68 0.84 0.15
retimer_gate_through 11.45 $retimer(sn)
retimer_vdd 11.45 -1 0.15
retimer_vss 11.45 -1 0.15
retimer_drain_through 11.45 1 0.15 $retimer(sp)

retimer_track $retimer(m0) 2.62 9.35
retimer_track $retimer(m1) 3.955 4.85
retimer_track $retimer(m2) 5.355 10.4

# divider buffer
retimer_pair dv 12.5 0.84 0.42 0.15
retimer_gate_through 12.5
retimer_vdd 12.5 -1 0.15
retimer_vss 12.5 -1 0.15
retimer_drain_through 12.5 1 0.15 $retimer(m2)

# retiming and window flops
place ret_flop flop_a 13.025 0
place ret_flop flop_b 23.525 0
place ret_flop flop_c 34.025 0
place ret_window flop_w 44.525 0

# phase wires, to the window flop's last clocked gates
retimer_track $retimer(mp) 5.78 48.62
retimer_track $retimer(mn) 8.72 48.2
retimer_track $retimer(sn) 9.77 53.45
retimer_track $retimer(sp) 11.87 53.87

# divb to flop a, fa along the row, bq to flop c, cqb and fa to the window
retimer_via 13.55 $retimer(m2)
retimer_track $retimer(m2) 12.92 13.55
retimer_via 21.95 $retimer(m3)
retimer_via 24.05 $retimer(m3)
retimer_via 46.1 $retimer(m3)
retimer_track $retimer(m3) 21.95 56.6
retimer_via 33.5 $retimer(m2)
retimer_via 34.55 $retimer(m2)
retimer_track $retimer(m2) 33.5 34.55
retimer_via 42.95 $retimer(m2)
retimer_via 45.05 $retimer(m2)
retimer_track $retimer(m2) 42.95 45.05
retimer_via 54.5 $retimer(m2)
retimer_track $retimer(m2) 54.5 60.5

# feedback clock drivers, fb between fbb and fbd to keep those two apart
retimer_pair fb1 56.6 0.84 0.42 0.15
retimer_gate_through 56.6 $retimer(m3)
retimer_vdd 56.6 -1 0.15
retimer_vss 56.6 -1 0.15
retimer_drain_through 56.6 1 0.15 $retimer(m0)

retimer_pair fb3 57.9 1.68 0.84 0.15
retimer_gate_through 57.9 $retimer(m0)
retimer_vdd 57.9 -1 0.15
retimer_vss 57.9 -1 0.15
retimer_drain_through 57.9 1 0.15

retimer_pair fb2 59.2 0.84 0.42 0.15
retimer_gate_through 59.2 $retimer(m0)
retimer_vdd 59.2 -1 0.15
retimer_vss 59.2 -1 0.15
retimer_drain_through 59.2 1 0.15

retimer_track $retimer(m0) 57.02 59.2

# win driver
retimer_pair wo 60.5 1.68 0.84 0.15
retimer_gate_through 60.5 $retimer(m2)
retimer_vdd 60.5 -1 0.15
retimer_vss 60.5 -1 0.15
retimer_drain_through 60.5 1 0.15

# pins
retimer_pin clk 2.2
retimer_pin div 12.5
retimer_pin fbb 57.02
retimer_pin fb 58.32
retimer_pin fbd 59.62
retimer_pin win 60.92
