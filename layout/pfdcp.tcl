# placing and drawing, in um on the 0.005 um grid

# a kit device generator's instance, centred at (cx, cy)
proc dev {type name cx cy args} {
  box 0 0 0 0
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  set b [box values]
  set llx [expr {$cx * 200 - ([lindex $b 2] - [lindex $b 0]) / 2.0}]
  set lly [expr {$cy * 200 - ([lindex $b 3] - [lindex $b 1]) / 2.0}]
  move to [format %.3fum [expr {round($llx) / 200.0}]] [format %.3fum [expr {round($lly) / 200.0}]]
  select clear
}

# a cell of this script's own, lower left corner at (x, y)
proc place {cell name x y} {
  box 0 0 0 0
  getcell $cell child ll
  identify $name
  select cell $name
  move to ${x}um ${y}um
  select clear
}

proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# a port, labelled on metal
proc pin {text layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $text FreeSans 0.1 0 0 0 c $layer
  port make
}


# retiming flop, window and feedback drivers

load pfd_retimer -force

# channel tracks on metal2, and the bottom of the p gate pads (row)
# the phases alternate with the local tracks, so that no two phases lie side by side
# Master and slave halves stand in rows of their own, the slave row (slave) above the master row.
# Each row leaves the other's phase tracks free, and the nets between the rows climb on metal3.
array set retimer {
  mn 4.50 m0 4.92 sn 5.34 m1 5.76
  mp 6.18 m2 6.60 sp 7.02 m3 7.44
  landing 7.92 row 8.32 slave 12.5
  dx 0 dy 0 drains {}
}

proc retimer_rect {layer x1 y1 x2 y2} {
  global retimer
  set dx $retimer(dx)
  set dy $retimer(dy)
  rect $layer [format %.3f [expr {$x1 + $dx}]] [format %.3f [expr {$y1 + $dy}]] \
    [format %.3f [expr {$x2 + $dx}]] [format %.3f [expr {$y2 + $dy}]]
}

# p above n, gate pads facing the channel: n pads end at 4.155
proc retimer_pair {name x pw nw l} {
  global retimer
  set x [expr {$x + $retimer(dx)}]
  set dy $retimer(dy)
  dev sky130_fd_pr__pfet_01v8 ${name}_p $x [expr {$dy + $retimer(row) + 0.76 + ($pw - 0.84) / 2}] w $pw l $l nf 1 guard 0 topc 0 botc 1
  dev sky130_fd_pr__nfet_01v8 ${name}_n $x [expr {$dy + 3.5 + (0.84 - $nw) / 2}] w $nw l $l nf 1 guard 0 topc 1 botc 0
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

# gate wire at minimum width, to keep it off its column's drain wire; a gate on a track gets a via there
proc retimer_gate {x y1 y2 args} {
  retimer_rect metal1 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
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
  retimer_rect metal1 [expr {$c - 0.07}] $y1 [expr {$c + 0.07}] $y2
  lappend retimer(drains) [list [expr {$c + $retimer(dx)}] [expr {$y1 + $retimer(dy)}] [expr {$y2 + $retimer(dy)}]]
  if {$y1 < 4} { retimer_rect metal1 $a 3.55 $b 3.765 }
  if {$y2 > $row} { retimer_rect metal1 $a [expr {$row + 0.435}] $b [expr {$row + 0.65}] }
  foreach y $args { retimer_via $c $y }
}

# drain wires are drawn at minimum width; two of one net in neighbouring columns, 0.21 apart, are
# joined where they run side by side, so that no gap below the spacing rule is left between them
proc retimer_bridges {} {
  global retimer
  set drains $retimer(drains)
  set retimer(drains) {}
  foreach a $drains {
    foreach b $drains {
      lassign $a xa ya1 ya2
      lassign $b xb yb1 yb2
      set gap [expr {$xb - $xa}]
      if {$gap <= 0 || $gap > 0.3} continue
      set y1 [expr {max($ya1, $yb1)}]
      set y2 [expr {min($ya2, $yb2)}]
      if {$y2 <= $y1} continue
      rect metal1 [format %.3f [expr {$xa - 0.07}]] [format %.3f $y1] [format %.3f [expr {$xb + 0.07}]] [format %.3f $y2]
    }
  }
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

# taps, straps and rails of one row, labelled in the bottom row
proc retimer_power {width row {labels 1}} {
  global retimer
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
  if {$labels} {
    pin vss metal2 0 0 $width 1.0
    pin vdd metal2 0 1.5 $width 2.5
  }
}

# a port, dropped on metal2 over the p row onto the wire below, up to the top edge
proc retimer_pin {name x} {
  global retimer
  set y $retimer(landing)
  set top [expr {$retimer(height) - $retimer(dy)}]
  retimer_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  retimer_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  retimer_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $top
  set x [expr {$x + $retimer(dx)}]
  pin $name metal2 [expr {$x - 0.15}] [expr {$retimer(height) - 0.6}] [expr {$x + 0.15}] $retimer(height)
}

# a clocked keeper: its clocked pair in column a, its inverter pair in column b
proc retimer_keeper {name a b clock_p clock_n} {
  global retimer
  retimer_pair ${name}2 $a 0.42 0.42 0.15
  retimer_gate_p $a $clock_p
  retimer_gate_n_aside $a $clock_n
  retimer_drain_through $a -1 0.15 $retimer(m0)
  retimer_strap_p $a $b
  retimer_strap_n $a $b
  retimer_pair ${name}1 $b 0.42 0.42 0.15
  retimer_gate_through $b $retimer(m1)
  retimer_vdd $b 1 0.15
  retimer_vss $b 1 0.15
}

# master keeper and its inverter, first column at x; the master drives m one column left
proc retimer_master_body {x} {
  global retimer
  set c3 $x
  set c4 [expr {$x + 1.05}]
  set c5 [expr {$x + 2.1}]

  retimer_keeper h $c3 $c4 $retimer(mn) $retimer(mp)

  retimer_pair k $c5 0.84 0.42 0.15
  retimer_gate_through $c5 $retimer(m0)
  retimer_vdd $c5 -1 0.15
  retimer_vss $c5 -1 0.15
  retimer_drain_through $c5 1 0.15 $retimer(m1)

  # m and the keeper node
  retimer_track $retimer(m0) [expr {$x - 0.63}] $c5
  retimer_track $retimer(m1) $c4 [expr {$c5 + 0.42}]
}

# master half of a clocked flop: d on the first gate wire, m on track m0
load ret_master -force
retimer_rails 5.25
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
retimer_master_body 2.625

# master half of the window flop: a clocked nand of fa (second gate wire) and cqb (first)
retimer_bridges

load ret_window_master -force
retimer_rails 6.3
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
retimer_master_body 3.675

# slave half: m on the first gate wire, q on the last, its complement on the second last;
# the row above gives m its via on a free track
retimer_bridges

load ret_slave -force
retimer_rails 5.25
retimer_pair s1 0.525 0.84 0.42 0.15
retimer_gate_through 0.525
retimer_vdd 0.525 -1 0.15
retimer_vss 0.525 -1 0.15
retimer_strap_p 0.525 1.575
retimer_strap_n 0.525 1.575
retimer_pair s2 1.575 0.84 0.42 0.15
retimer_gate_p 1.575 $retimer(sp)
retimer_gate_n 1.575 $retimer(sn)
retimer_drain_through 1.575 1 0.15 $retimer(m0)
retimer_keeper j 2.625 3.675 $retimer(sn) $retimer(sp)
retimer_pair q 4.725 0.84 0.42 0.15
retimer_gate_through 4.725 $retimer(m0)
retimer_vdd 4.725 -1 0.15
retimer_vss 4.725 -1 0.15
retimer_drain_through 4.725 1 0.15 $retimer(m1)
retimer_track $retimer(m0) 1.995 4.725
retimer_track $retimer(m1) 3.675 5.145

# metal2 to metal3, one cut on the pads that both decks ask for
proc retimer_via2 {x y} {
  retimer_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  retimer_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  retimer_rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a net from a track of the master row to a track of the slave row
proc retimer_climb {x low high} {
  global retimer
  set up [expr {$retimer(slave) + $high}]
  retimer_via2 $x $low
  retimer_via2 $x $up
  retimer_rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $up
}

# a metal3 strap from the master row's rail to the slave row's
proc retimer_rail_strap {x y} {
  global retimer
  set up [expr {$retimer(slave) + $y}]
  foreach at [list $y $up] {
    foreach dx {-0.5 0.5} {
      retimer_via2 [expr {$x + $dx}] $at
    }
  }
  retimer_rect metal3 [expr {$x - 1.0}] [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {$up + 0.25}]
}

retimer_bridges

load pfd_retimer
set retimer(width) 62.6
set retimer(height) [expr {$retimer(slave) + $retimer(row) + 3.8}]

# master row: the window's and flop b's halves under the slave of flop a, which feeds both
retimer_power $retimer(width) $retimer(row)
place ret_master master_c 38.5 0
place ret_master master_a 43.75 0
place ret_window_master master_w 49.0 0
place ret_master master_b 55.3 0

retimer_track $retimer(mp) 28.67 58.45
retimer_track $retimer(mn) 30.27 57.925

# bq to flop c, divb to flop a, cqb and fa to the window, fa to flop b
retimer_via 39.025 $retimer(m2)
retimer_track $retimer(m2) 39.025 43.8
retimer_via 44.275 $retimer(m3)
retimer_track $retimer(m3) 35.9 44.275
retimer_via 49.525 $retimer(sp)
retimer_track $retimer(sp) 39.7 49.525
retimer_via 50.575 $retimer(m3)
retimer_via 55.825 $retimer(m3)
retimer_track $retimer(m3) 50.575 55.825

# slave row, with its clock phases and drivers
set retimer(dy) $retimer(slave)
retimer_power $retimer(width) $retimer(row) 0
set retimer(dx) 22.05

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
retimer_drain_through 4.85 1 0.5 $retimer(m3)

retimer_pair mpa 6.2 1.68 0.84 0.15
retimer_gate_through 6.2 $retimer(m0)
retimer_vdd 6.2 -1 0.15
retimer_drain_p 6.2 1 0.15 $retimer(mp)
retimer_drain_n 6.2 -1 0.15 $retimer(mp)
retimer_strap_p 6.2 7.25
retimer_strap_n 6.2 7.25
retimer_pair mpb 7.25 1.68 0.84 0.15
retimer_gate_through 7.25 $retimer(m3)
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
retimer_gate_through 10.4 $retimer(m3)
retimer_drain_p 10.4 1 0.15 $retimer(sn)
retimer_vss 10.4 1 0.15

retimer_pair sp 11.45 1.68 0.84 0.15
retimer_gate_through 11.45 $retimer(sn)
retimer_vdd 11.45 -1 0.15
retimer_vss 11.45 -1 0.15
retimer_drain_through 11.45 1 0.15 $retimer(sp)

retimer_track $retimer(m0) 2.62 9.35
retimer_track $retimer(m1) 3.955 4.85
retimer_track $retimer(m3) 5.355 10.4
retimer_track $retimer(mp) 5.78 8.3

# divider buffer
retimer_pair dv 12.5 0.84 0.42 0.15
retimer_gate_through 12.5
retimer_vdd 12.5 -1 0.15
retimer_vss 12.5 -1 0.15
retimer_drain_through 12.5 1 0.15 $retimer(m2)

retimer_pin clk 2.2
retimer_pin div 12.5
set retimer(dx) 0

# slave halves, flop a last beside the feedback drivers
place ret_slave slave_c 35.075 $retimer(slave)
place ret_slave slave_b 40.325 $retimer(slave)
place ret_slave slave_w 45.575 $retimer(slave)
place ret_slave slave_a 50.825 $retimer(slave)

# phase wires, to the last slave's clocked gates
retimer_track $retimer(mn) 30.27 30.77
retimer_track $retimer(sn) 31.82 53.45
retimer_track $retimer(sp) 33.92 53.975

# each master's m to its slave, on the tracks that the slave row leaves free
foreach {x track} {35.6 mn 40.85 mp 46.1 m3 51.35 mn} {
  retimer_via $x $retimer($track)
}
retimer_track $retimer(mn) 35.6 41.7
retimer_track $retimer(mp) 40.85 58.5
retimer_track $retimer(m3) 46.1 53.2
retimer_track $retimer(mn) 46.9 51.35

# fa to its driver, divb and wqb along the row
retimer_track $retimer(m1) 55.97 56.6
retimer_track $retimer(m2) 34.97 35.9
retimer_via 49.25 $retimer(m2)
retimer_track $retimer(m2) 49.25 60.5

# feedback clock drivers, fb between fbb and fbd to keep those two apart
retimer_pair fb1 56.6 0.84 0.42 0.15
retimer_gate_through 56.6 $retimer(m1)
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

retimer_pin fbb 57.02
retimer_pin fb 58.32
retimer_pin fbd 59.62
retimer_pin win 60.92

# between the rows: the phases, each master's m, and the flops' outputs
set retimer(dy) 0
foreach {x low high} {
  28.67 mp mp  30.27 mn mn  35.9 m3 m2  39.7 sp m1  41.7 m0 mn  43.8 m2 m0
  46.9 m0 mn  53.2 m0 m3  55.025 m3 m1  58.5 m0 mp
} {
  retimer_climb $x $retimer($low) $retimer($high)
}

# the slave row's rails, down to the master row's where the block's straps meet them
foreach x {2.0 22.0} {
  retimer_rail_strap $x 0.5
  retimer_rail_strap [expr {$x + 2.5}] 2.0
}
retimer_bridges


# phase detector

load pfd_detector -force

set det(x0) 6.9
set det(width) 22.35
set det(height) 22.9
set det(vias) {}

proc det_num {v} {
  return [format %.3f $v]
}

proc det_y {y} {
  global det
  return [expr {$det(y0) + $det(sign) * $y}]
}

# band coordinates: x from the first flop column, y from the band's vss rail
proc det_rect {layer x1 y1 x2 y2} {
  global det
  set ya [det_y $y1]
  set yb [det_y $y2]
  if {$ya > $yb} {
    set t $ya
    set ya $yb
    set yb $t
  }
  rect $layer [det_num [expr {$det(x0) + $x1}]] [det_num $ya] \
    [det_num [expr {$det(x0) + $x2}]] [det_num $yb]
}

proc det_via {x y {upright 0}} {
  global det
  lappend det(vias) [list $x $y $upright]
}

# pads first, cuts last
proc det_paint_vias {} {
  global det
  foreach v $det(vias) {
    lassign $v x y upright
    set mx [expr {$upright ? 0.13 : 0.16}]
    set my [expr {$upright ? 0.16 : 0.13}]
    rect metal1 [det_num [expr {$x - 0.13}]] [det_num [expr {$y - 0.16}]] \
      [det_num [expr {$x + 0.13}]] [det_num [expr {$y + 0.16}]]
    rect metal2 [det_num [expr {$x - $mx}]] [det_num [expr {$y - $my}]] \
      [det_num [expr {$x + $mx}]] [det_num [expr {$y + $my}]]
  }
  foreach v $det(vias) {
    lassign $v x y
    rect via1 [det_num [expr {$x - 0.13}]] [det_num [expr {$y - 0.13}]] \
      [det_num [expr {$x + 0.13}]] [det_num [expr {$y + 0.13}]]
  }
}

proc det_track_y {k} {
  global det_row
  return [expr {$det_row(track) + 0.5 * $k}]
}

proc det_nfet {name x w {l 0.15}} {
  global det det_row
  set top [expr {$det(sign) > 0}]
  dev sky130_fd_pr__nfet_01v8 $name [det_num [expr {$det(x0) + $x}]] \
    [det_num [det_y $det_row(n$w)]] w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
}

# a pfet cell's box centre sits 0.085 from its origin, away from the gate contact
proc det_pfet {name x w {l 0.15}} {
  global det det_row
  set bot [expr {$det(sign) > 0}]
  dev sky130_fd_pr__pfet_01v8 $name [det_num [expr {$det(x0) + $x}]] \
    [det_num [det_y [expr {$det_row(p$w) + 0.085}]]] w $w l $l nf 1 guard 0 topc [expr {!$bot}] botc $bot
}

proc det_offset {side long} {
  switch $side {
    L {return [expr {$long ? -0.965 : -0.385}]}
    R {return [expr {$long ? 0.965 : 0.385}]}
    G {return 0}
  }
}

proc det_wire {x side y1 y2 long} {
  set c [expr {$x + [det_offset $side $long]}]
  det_rect metal1 [expr {$c - 0.085}] $y1 [expr {$c + 0.085}] $y2
}

# source strap to the rail
proc det_source {row x side {long 0}} {
  global det_row
  set a [expr {$long ? 0.78 : 0.105}]
  set b [expr {$long ? 1.01 : 0.335}]
  if {$side eq "L"} {
    set x1 [expr {$x - $b}]
    set x2 [expr {$x - $a}]
  } else {
    set x1 [expr {$x + $a}]
    set x2 [expr {$x + $b}]
  }
  if {$row eq "n"} {
    det_rect metal1 $x1 $det_row(nrail) $x2 $det_row(nstrip)
  } else {
    det_rect metal1 $x1 $det_row(pstrip) $x2 $det_row(prail)
  }
}

# jumper to the next device
proc det_jump {row x1 x2} {
  global det_row
  det_rect metal1 [expr {$x1 + 0.105}] $det_row(${row}jump) [expr {$x2 - 0.105}] [expr {$det_row(${row}jump) + 0.2}]
}

proc det_drain {x side {long 0}} {
  global det_row
  det_wire $x $side $det_row(nstrip) $det_row(pstrip) $long
}

proc det_gate {x} {
  global det_row
  det_wire $x G [expr {$det_row(npad) - 0.2}] [expr {$det_row(ppad) + 0.2}] 0
}

proc det_up {x side k {long 0}} {
  global det_row
  set y1 [expr {$side eq "G" ? $det_row(npad) - 0.2 : $det_row(nstrip)}]
  det_wire $x $side $y1 [expr {[det_track_y $k] + 0.16}] $long
}

proc det_down {x side k {long 0}} {
  global det_row
  set y2 [expr {$side eq "G" ? $det_row(ppad) + 0.2 : $det_row(pstrip)}]
  det_wire $x $side [expr {[det_track_y $k] - 0.16}] $y2 $long
}

proc det_tap {x side k {long 0}} {
  global det
  det_via [expr {$det(x0) + $x + [det_offset $side $long]}] [det_y [det_track_y $k]]
}

proc det_track {k x1 x2} {
  set y [det_track_y $k]
  det_rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

# rail and tap
proc det_rail {row x1 x2 {metal2 1}} {
  global det det_row
  set y $det_row(${row}rail)
  set diff [expr {$row eq "n" ? "psubdiff" : "nsubdiff"}]
  det_rect metal1 $x1 [expr {$y - 0.34}] $x2 [expr {$y + 0.34}]
  det_rect $diff [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
  det_rect locali [expr {$x1 + 0.25}] [expr {$y - 0.15}] [expr {$x2 - 0.25}] [expr {$y + 0.15}]
  det_rect ${diff}cont [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
  det_rect viali [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
  if {!$metal2} {
    return
  }
  det_rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
  for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.2}]} {
    det_via [expr {$det(x0) + $x}] [det_y $y]
  }
}

# flop and pump drivers
proc det_flop {prefix drive left right upper buffer} {
  global det det_row
  array set det_row {
    nrail 0.5 nstrip 1.8 npad 2.5 ppad 5.6 pstrip 6.35 prail 8.35 track 2.8
    n0.42 2.055 n0.84 1.845 p0.42 6.065 p0.84 6.275 p1.68 6.695
    njump 1.69 pjump 6.255
  }
  lassign $left c_left cb_left
  lassign $right b_right out_right

  # the top flop keeps its vss rail on metal1, clear of the pins above it
  det_rail n -3.0 13.55 [expr {!$upper}]
  det_rail p -3.0 13.55
  det_rect nwell -3.2 5.45 13.8 8.8

  # master: reset nand
  det_nfet x${prefix}_g1_nb 0 0.42
  det_pfet x${prefix}_g1_pb 0 0.42
  det_source n 0 L
  det_source p 0 L
  det_jump n 0 1.2
  det_jump p 0 1.2
  det_gate 0
  det_tap 0 G 4
  det_nfet x${prefix}_g1_na 1.2 0.42
  det_pfet x${prefix}_g1_pa 1.2 0.42
  det_up 1.2 R 4
  det_tap 1.2 R 4
  det_down 1.2 L 4
  det_tap 1.2 L 4
  det_source p 1.2 R
  det_gate 1.2
  det_tap 1.2 G 3

  # master: keeper
  det_nfet x${prefix}_i2_n 2.4 0.42
  det_pfet x${prefix}_i2_p 2.4 0.84
  det_source n 2.4 L
  det_source p 2.4 L
  det_drain 2.4 R
  det_gate 2.4
  det_tap 2.4 G 4
  det_jump n 2.4 3.6
  det_jump p 2.4 3.6
  det_nfet x${prefix}_t2_n 3.6 0.42
  det_pfet x${prefix}_t2_p 3.6 0.42
  det_drain 3.6 R
  det_tap 3.6 R 3
  det_up 3.6 G 0
  det_tap 3.6 G 0
  det_down 3.6 G 2
  det_tap 3.6 G 2
  det_jump p 3.6 4.8
  det_pfet x${prefix}_pu 4.8 0.42
  det_source p 4.8 R
  det_down 4.8 G 0
  det_tap 4.8 G 0

  # pass gate to the slave
  det_nfet x${prefix}_t3_n 6.0 0.42
  det_pfet x${prefix}_t3_p 6.0 0.42
  det_drain 6.0 L
  det_tap 6.0 L 4
  det_drain 6.0 R
  det_tap 6.0 R 4
  det_up 6.0 G 0
  det_tap 6.0 G 0
  det_down 6.0 G 2
  det_tap 6.0 G 2
  det_jump n 6.0 7.2
  det_jump p 6.0 7.2

  # slave: keeper
  det_nfet x${prefix}_t4_n 7.2 0.42
  det_pfet x${prefix}_t4_p 7.2 0.42
  det_drain 7.2 R
  det_up 7.2 G 2
  det_tap 7.2 G 2
  det_down 7.2 G 3
  det_tap 7.2 G 3
  det_jump n 7.2 8.4
  det_jump p 7.2 8.4
  det_nfet x${prefix}_i4_n 8.4 0.42
  det_pfet x${prefix}_i4_p 8.4 0.84
  det_source n 8.4 R
  det_source p 8.4 R
  det_gate 8.4
  det_tap 8.4 G 0

  # slave: reset gate
  det_nfet x${prefix}_g3_na 9.6 0.42
  det_pfet x${prefix}_g3_pa 9.6 0.84
  det_source n 9.6 L
  det_source p 9.6 L
  det_up 9.6 R 0
  det_tap 9.6 R 0
  det_gate 9.6
  det_tap 9.6 G 4
  det_jump n 9.6 10.8
  det_jump p 9.6 10.8
  det_nfet x${prefix}_g3_nb 10.8 0.42
  det_pfet x${prefix}_g3_pb 10.8 0.84
  det_source n 10.8 R
  det_down 10.8 R 0
  det_tap 10.8 R 0
  det_gate 10.8
  det_tap 10.8 G 5

  # pump drivers, output stage first so the pins leave in order
  det_nfet x${drive}2_n 12.0 0.84
  det_pfet x${drive}2_p 12.0 1.68
  det_source n 12.0 L
  det_source p 12.0 L
  det_drain 12.0 R
  det_tap 12.0 R 2
  det_gate 12.0
  det_tap 12.0 G 4
  det_nfet x${drive}1_n 13.2 0.84
  det_pfet x${drive}1_p 13.2 1.68
  det_source n 13.2 L
  det_source p 13.2 L
  det_drain 13.2 R
  det_tap 13.2 R 4
  det_gate 13.2
  det_tap 13.2 G 0

  # the clock takes its last gate by a jumper, so that the two clocks keep a free track between them
  det_rect metal1 6.705 [det_track_y 0] 6.875 [det_track_y 3]
  det_via [expr {$det(x0) + 6.79}] [det_y [det_track_y 0]]
  det_via [expr {$det(x0) + 6.79}] [det_y [det_track_y 3]]

  # channel
  det_track 0 $c_left 6.79
  det_track 0 8.4 13.2
  det_track 4 12.0 $b_right
  det_track 2 $cb_left 7.2
  det_track 2 12.385 $out_right
  det_track 3 1.2 3.985
  det_track 3 6.79 7.2
  det_track 4 -5.6 0
  det_track 4 0.815 5.615
  det_track 4 6.385 9.6
  det_track 5 -4.65 10.8

  # reference buffer
  if {$buffer} {
    det_nfet xrf1_n -2.4 0.42
    det_pfet xrf1_p -2.4 0.84
    det_source n -2.4 L
    det_source p -2.4 L
    det_drain -2.4 R
    det_tap -2.4 R 2
    det_gate -2.4
    det_tap -2.4 G 3
    det_nfet xrf2_n -1.2 0.42
    det_pfet xrf2_p -1.2 0.84
    det_source n -1.2 L
    det_source p -1.2 L
    det_drain -1.2 R
    det_tap -1.2 R 0
    det_gate -1.2
    det_tap -1.2 G 2
    det_track 3 -6.5 -2.4
  }
}

# reset path
proc det_reset {} {
  global det_row
  array set det_row {
    nrail 0.4 nstrip 1.615 npad 2.325 ppad 3.45 pstrip 4.2 prail 5.8 track 2.625
    n0.42 1.88 p0.42 3.915 p0.84 4.125
    njump 1.515 pjump 4.105
  }
  det_rail n 1.6 13.55
  det_rect nwell 1.4 3.35 13.8 5.35

  det_nfet xr0_nb 13.2 0.42
  det_pfet xr0_pb 13.2 0.42
  det_source n 13.2 R
  det_source p 13.2 R
  det_gate 13.2
  det_tap 13.2 G 1
  det_nfet xr0_na 12.0 0.42
  det_pfet xr0_pa 12.0 0.42
  det_source p 12.0 L
  det_jump n 12.0 13.2
  det_jump p 12.0 13.2
  det_up 12.0 L 1
  det_tap 12.0 L 1
  det_down 12.0 R 1
  det_tap 12.0 R 1
  det_gate 12.0
  det_tap 12.0 G 0

  # delay pair
  det_nfet xr1_n 10.2 0.42 1.5
  det_pfet xr1_p 10.2 0.84 1.5
  det_source n 10.2 L 1
  det_source p 10.2 L 1
  det_gate 10.2
  det_tap 10.2 G 1
  det_drain 10.2 R 1
  det_tap 10.2 R 0 1
  det_nfet xr2_n 7.8 0.42 1.5
  det_pfet xr2_p 7.8 0.84 1.5
  det_source n 7.8 L 1
  det_source p 7.8 L 1
  det_gate 7.8
  det_tap 7.8 G 0
  det_drain 7.8 R 1
  det_tap 7.8 R 1 1

  # reset drivers, each as two halves to keep the band low
  det_nfet xr3a_n 6.0 0.42
  det_pfet xr3a_p 6.0 0.84
  det_source n 6.0 R
  det_source p 6.0 R
  det_gate 6.0
  det_tap 6.0 G 1
  det_drain 6.0 L
  det_tap 6.0 L 0
  det_jump n 4.8 6.0
  det_jump p 4.8 6.0
  det_nfet xr3b_n 4.8 0.42
  det_pfet xr3b_p 4.8 0.84
  det_source n 4.8 L
  det_source p 4.8 L
  det_gate 4.8
  det_tap 4.8 G 1
  det_nfet xr4a_n 3.6 0.42
  det_pfet xr4a_p 3.6 0.84
  det_source n 3.6 R
  det_source p 3.6 R
  det_gate 3.6
  det_tap 3.6 G 0
  det_drain 3.6 L
  det_tap 3.6 L 1
  det_jump n 2.4 3.6
  det_jump p 2.4 3.6
  det_nfet xr4b_n 2.4 0.42
  det_pfet xr4b_p 2.4 0.84
  det_source n 2.4 L
  det_source p 2.4 L
  det_gate 2.4
  det_tap 2.4 G 0

  det_track 0 1.4 5.615
  det_track 0 7.8 11.165
  det_track 0 12.0 14.0
  det_track 1 1.1 3.215
  det_track 1 4.8 8.765
  det_track 1 10.2 12.385
  det_track 1 13.2 14.7
}

# both flops, mirrored; the d flop on top takes fbb and fbd straight from their pins
set det(sign) 1
set det(y0) 0
det_flop u up {-0.815 -2.015} {15.17 14.0} 0 1
set det(sign) -1
set det(y0) 23.05
det_flop d dn {-3.8 -5.15} {13.585 14.7} 1 0

# vss on the free track between fbd and fbb
det_track 1 -3.7 7.0
det_via 3.2 [det_y [det_track_y 1]]

# rst sits on the mirror line, so both flops see the same reset wire
set det(sign) -1
set det(y0) 14.15
det_reset

# rails
rect metal2 0 0 $det(width) 1.0
rect metal2 0 1.5 $det(width) 2.5
rect metal2 3.04 13.35 8.6 14.15
rect metal1 3.1 22.21 4.0 22.89

# vdd straps
rect metal1 12.0 1.84 12.17 8.35
rect metal1 4.6 8.35 4.8 14.7

# left edge: ref, rstb, rst, vss, spread out
rect metal1 0.3 4.14 0.5 22.76
rect metal1 1.2 4.64 1.4 18.41
rect metal1 2.15 5.14 2.35 17.91
rect metal1 3.1 0.34 3.3 22.89

# rst and rstb apart in the free space left of the reset path
rect metal2 2.09 12.17 8.43 12.43
rect metal2 8.17 11.395 8.43 12.43
rect metal2 1.14 9.87 8.13 10.13
rect metal2 7.87 9.87 8.13 11.155

# fbb and fbd up to their pins
rect metal2 1.6 19.12 1.9 $det(height)
rect metal2 2.95 20.12 3.25 $det(height)

# right edge: up to the reset nand and its pin, dn down to the reset nand, upb to its pin on metal2
rect metal1 20.8 3.64 21.0 22.76
rect metal1 21.5 10.865 21.7 19.41
rect metal2 21.95 4.67 22.25 $det(height)

# d driver outputs on metal2
rect metal2 17.95 21.12 19.415 21.38
rect metal2 17.95 21.12 18.25 $det(height)
rect metal2 20.355 21.12 20.615 21.83
rect metal2 19.25 21.57 20.615 21.83
rect metal2 19.25 21.57 19.55 $det(height)

# the bottom flop lies under the vdd rail, so the top flop gets the same plate and strap
rect metal2 4.65 20.55 17.8 21.55
rect metal2 17.8 20.55 20.45 20.75
rect metal1 12.0 14.7 12.17 21.21

foreach {x y} {
  0.4 4.3
  1.3 4.8  1.3 10.0  1.3 18.25  2.25 5.3  2.25 12.3  2.25 17.75  3.2 0.5  3.2 13.75
  20.9 3.8  20.9 11.525  21.6 11.025  21.6 19.25
  19.285 21.25  20.485 21.25  12.085 2.0  12.085 21.05
} {
  det_via $x $y
}
foreach x {0.4 20.9} {
  det_via $x 22.6 1
}
det_paint_vias

# ports
pin vss metal2 0 0 $det(width) 1.0
pin vdd metal2 0 1.5 $det(width) 2.5
foreach {name x} {ref 0.4 fbb 1.75 fbd 3.1 dn 18.1 dnb 19.4 up 20.9 upb 22.1} {
  set x1 [det_num [expr {$x - 0.15}]]
  set x2 [det_num [expr {$x + 0.15}]]
  set y1 [det_num [expr {$det(height) - 0.6}]]
  rect metal2 $x1 $y1 $x2 $det(height)
  pin $name metal2 $x1 $y1 $x2 $det(height)
}


# charge pump

load cp -force
foreach name {cp_track cp_span cp_column cp_riser cp_dev} { array unset $name }
set tap_lines {}

# drawing helpers, all in um
proc cp_num {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

# the net argument names what a wire carries
proc cp_rect {layer x1 y1 x2 y2 {net ""}} {
  rect $layer [cp_num $x1] [cp_num $y1] [cp_num $x2] [cp_num $y2]
}

proc cp_via {x y net} {
  cp_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $net
  cp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  cp_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $net
}

# routing channels: metal2 tracks at a 0.6 pitch, listed from the bottom up;
# nets sharing a slot ("a/b") must not overlap in x
proc cp_channel {ch y0 slots} {
  global cp_track
  set y [expr {$y0 + 0.45}]
  foreach slot $slots {
    foreach net [split $slot /] { set cp_track($ch,$net) $y }
    set y [expr {$y + 0.6}]
  }
  return [expr {$y - 0.15}]
}

proc cp_y {ch net} {
  global cp_track
  if {![info exists cp_track($ch,$net)]} { error "no track $net in $ch" }
  return $cp_track($ch,$net)
}

# widen a {low high} range kept in a global array
proc cp_widen {name key v} {
  upvar #0 $name range
  if {[info exists range($key)]} {
    lassign $range($key) a b
    set range($key) [list [expr {min($a, $v)}] [expr {max($b, $v)}]]
  } else {
    set range($key) [list $v $v]
  }
}

proc cp_tap {ch net x} {
  cp_via $x [cp_y $ch $net] $net
  cp_widen cp_span $ch,$net $x
}

# a vertical wire from y0 to its track
proc cp_drop {ch net x y0} {
  set y [cp_y $ch $net]
  cp_rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}] $net
  cp_tap $ch $net $x
}

proc cp_tracks {} {
  global cp_span cp_track
  foreach key [lsort [array names cp_span]] {
    lassign $cp_span($key) a b
    set y $cp_track($key)
    cp_rect metal2 [expr {$a - 0.16}] [expr {$y - 0.15}] [expr {$b + 0.16}] [expr {$y + 0.15}] [lindex [split $key ,] 1]
  }
}

# a vss track between switching lines, tied at the left column
proc cp_shield {ch key x} {
  global cp_column
  set cp_column(left,$key) $cp_column(left,vss)
  cp_reach left $ch $key
  cp_widen cp_span $ch,$key $x
}

# spine risers: metal1 columns beside the arrays, one net each
proc cp_spine {side net x} {
  global cp_column
  set cp_column($side,$net) $x
}

proc cp_reach {side ch net} {
  global cp_column cp_riser
  cp_tap $ch $net $cp_column($side,$net)
  lappend cp_riser($side,$net) [cp_y $ch $net]
}

# the upper part is drawn the right way up and then flipped, so that the
# steering and code rows end under the top edge; fold maps a drawn y to its place
set cp_fold {}
proc cp_actual {y} {
  global cp_fold
  if {$cp_fold eq ""} { return $y }
  lassign $cp_fold low high
  expr {$y >= $low ? $low + $high - $y : $y}
}

proc cp_risers {} {
  global cp_riser cp_column
  foreach key [lsort [array names cp_riser]] {
    set ys [lmap v $cp_riser($key) {cp_actual $v}]
    set a [tcl::mathfunc::min {*}$ys]
    set b [tcl::mathfunc::max {*}$ys]
    set x $cp_column($key)
    cp_rect metal1 [expr {$x - 0.13}] [expr {$a - 0.16}] [expr {$x + 0.13}] [expr {$b + 0.16}] [lindex [split $key ,] 1]
  }
}

# devices: nf=1 kit transistors; "t" puts the gate contact on top and sends
# source and drain down, "b" is the mirror image
proc cp_fet {name type w l x ylo side} {
  global cp_dev
  set pfet [string match *pfet* $type]
  set shift [expr {$pfet ? 0.18 : 0.155}]
  set pad [expr {$pfet ? 0.435 : 0.39}]
  if {$side eq "t"} {
    set y [expr {$ylo + $w / 2.0 + $shift}]
    set centre [expr {$pfet ? $y - 0.085 : $y}]
    dev $type $name $x [cp_num $centre] w $w l $l nf 1 guard 0 topc 1 botc 0
    set strip $ylo
    set gate [expr {$ylo + $w + $pad}]
  } else {
    set y [expr {$ylo + $pad + $w / 2.0 - $shift}]
    set centre [expr {$pfet ? $y + 0.085 : $y}]
    dev $type $name $x [cp_num $centre] w $w l $l nf 1 guard 0 topc 0 botc 1
    set strip [expr {$ylo + $pad + $w}]
    set gate $ylo
  }
  set offset [expr {$l / 2.0 + 0.145}]
  set cp_dev($name) [list [expr {$x - $offset}] [expr {$x + $offset}] $strip $gate $side]
  return [expr {$w + $pad}]
}

# a row of devices {name type w l x side ?high?}; returns the row's top;
# a high device sits against the row's top instead of its bottom
proc cp_row {ylo devices} {
  set height 0
  foreach d $devices {
    lassign $d name type w
    set height [expr {max($height, $w + ([string match *pfet* $type] ? 0.435 : 0.39))}]
  }
  foreach d $devices {
    lassign $d name type w l x side high
    set h [expr {$w + ([string match *pfet* $type] ? 0.435 : 0.39)}]
    cp_fet $name $type $w $l $x [expr {$high eq "high" ? $ylo + $height - $h : $ylo}] $side
  }
  return [expr {$ylo + $height}]
}

# wire a device: strips to the channel on their side, gate to the other
proc cp_wire {name below above left gate right {dx 0}} {
  global cp_dev
  lassign $cp_dev($name) xl xr strip pad side
  set x [expr {($xl + $xr) / 2.0 + $dx}]
  if {$side eq "t"} { set sch $below; set gch $above } else { set sch $above; set gch $below }
  set in [expr {$side eq "t" ? 0.1 : -0.1}]
  if {$left ne "-"} { cp_drop $sch $left $xl [expr {$strip + $in}] }
  if {$right ne "-"} { cp_drop $sch $right $xr [expr {$strip + $in}] }
  if {$gate ne "-"} { cp_drop $gch $gate $x [expr {$pad - $in}] }
}

# tie an array dummy's gate to its outer strip
proc cp_tie {name outer} {
  global cp_dev
  lassign $cp_dev($name) xl xr strip pad side
  set x [expr {$outer eq "left" ? $xl : $xr}]
  set inner [expr {$outer eq "left" ? $x + 0.245 : $x - 0.245}]
  if {$side eq "t"} {
    cp_rect metal1 [expr {min($x, $inner) - 0.115}] [expr {$pad - 0.5}] [expr {max($x, $inner) + 0.115}] $pad
  } else {
    cp_rect metal1 [expr {min($x, $inner) - 0.115}] $pad [expr {max($x, $inner) + 0.115}] [expr {$pad + 0.5}]
  }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set cp_array_x 7.2
set cp_pitch 2.85
proc cp_col {c} { global cp_array_x cp_pitch; expr {$cp_array_x + 1.425 + $cp_pitch * $c} }

# spines: the pins of the right side 1.3 um apart, other risers between them
foreach {net x} {vss 1.0 vdd 1.5 vgp 2.0 vgn 2.435 upb 3.75 out 5.3} {
  cp_spine left $net $x
}
# vss columns between the output and the steering inputs
foreach {side x} {guard1 2.9 guard2 4.55 guard3 5.95} {
  cp_spine $side vss $x
}
# up crosses the nmos code row inside the ring and reaches into the pmos one, gud crosses the pmos one
cp_spine inner up 6.95
cp_spine inner gud 11.0
foreach {net x} {en 45.0 vbn 45.435 pc 45.865 ib 46.3 nd 46.735 vcn 47.165 i0 47.6
    su0 48.035 vcp 48.465 i1 48.9 su1 49.335 i2 50.2 su2 50.635 i3 51.5 su3 51.935
    i4 52.8 su4 53.235 i5 54.1 su5 54.535 out 55.4} {
  cp_spine right $net $x
}
foreach {net x} {sd1 49.77 sd2 51.065 sd3 52.37 sd4 53.67 sd5 54.97 sd0 55.835} {
  cp_spine right $net $x
}

# spines down to the rails
set cp_track(rail,vss) 0.5
set cp_track(rail,vdd) 2.0
cp_reach left rail vss
cp_reach left rail vdd

# nmos array, units by code weight, common centroid about the middle unit;
# digits are code bits, n the copy xmnd, D a dummy
set na_rows {
  {5 5 5 5 5 5 5 5 5 5 5}
  {4 5 4 5 4 5 4 5 4 5 4}
  {D 3 2 4 3 1 3 4 2 3 D}
  {D n n D D 0 n n D n D}
  {D 3 2 4 3 1 3 4 2 3 D}
  {4 5 4 5 4 5 4 5 4 5 4}
  {5 5 5 5 5 5 5 5 5 5 5}
}
# tracks under each row; the spare ones keep the rows mirrored about the middle one
set na_slots {
  {vss sd5} {vss sd4 sd5} {vss sd1 sd2 sd3 sd4} {vss nd sd0 vgn vcn}
  {vss sd1 sd2 sd3 sd4} {vss sd4 sd5 - -} {vss sd5 -}
}
set y 3.6
for {set r 0} {$r < 7} {incr r} {
  # a substrate tap across the middle, for latch-up
  if {$r == 3} { lappend tap_lines psubdiff psubdiffcont [expr {$y + 0.3}] }
  set y [cp_channel na$r $y [lindex $na_slots $r]]
  set devices {}
  for {set c 0} {$c < 13} {incr c} {
    lappend devices [list xna${r}_$c $nfet 1 2 [cp_col $c] t]
  }
  set top [cp_row $y $devices]
  set cp_track(nagate$r,vbn) [expr {$top - 0.115}]
  set run {}
  set runs {}
  for {set c 0} {$c < 13} {incr c} {
    set code [expr {$c == 0 || $c == 12 ? "D" : [lindex $na_rows $r [expr {$c - 1}]]}]
    set name xna${r}_$c
    if {$code eq "D"} {
      cp_tie $name [expr {$c < 6 ? "left" : "right"}]
      cp_wire $name na$r - vss - vss
      if {[llength $run]} { lappend runs $run; set run {} }
      continue
    }
    set drain [expr {$code eq "n" ? "nd" : "sd$code"}]
    cp_wire $name na$r - vss - $drain
    lappend run $c
  }
  if {[llength $run]} { lappend runs $run }
  foreach run $runs {
    set x1 [expr {[cp_col [lindex $run 0]] - 0.98}]
    set x2 [expr {[cp_col [lindex $run end]] + 0.98}]
    cp_rect metal1 $x1 [expr {$top - 0.23}] $x2 $top vbn
    cp_tap nagate$r vbn [cp_col [lindex $run 0]]
    cp_tap nagate$r vbn [cp_col [lindex $run end]]
  }
  cp_reach right nagate$r vbn
  foreach net [lsearch -all -inline -not [lindex $na_slots $r] -] {
    cp_reach [expr {$net in {vss vgn} ? "left" : "right"}] na$r $net
  }
  set y $top
}

# long-channel references
set y [cp_channel ca $y {vss vgn vgp}]
set y [cp_row $y [list \
  [list xmgpn $nfet 0.42 16 [expr {$cp_array_x + 8.6}] t] \
  [list xmgn $nfet 0.42 16 [expr {$cp_array_x + 25.8}] t]]]
lappend tap_lines psubdiff psubdiffcont [expr {$y + 0.3}]
set y [cp_channel cb $y {vss vcn vgn/vcp}]
set y [cp_row $y [list \
  [list xmcn $nfet 0.42 16 [expr {$cp_array_x + 8.6}] t] \
  [list xmcpn $nfet 0.42 16 [expr {$cp_array_x + 25.8}] t]]]
cp_wire xmgpn ca cb vgp vgn vss
cp_wire xmgn ca cb vgn vgn vss
foreach {ch nets} {ca {vss vgn vgp} cb {vss vgn}} {
  foreach net $nets { cp_reach left $ch $net }
}
cp_reach right cb vcn
cp_reach right cb vcp
set y [cp_channel cc $y {vcn}]
cp_wire xmcn cb cc vss vcn vcn
cp_wire xmcpn cb cc vss vcn vcp
cp_reach right cc vcn
set nring_low_top [expr {$y + 0.3}]
set upper_low [expr {$y + 0.9}]
set y [expr {$upper_low + 0.6}]

# steering, code gates and switches between the arrays: nmos in one row, pmos in
# the next, the steering at the left end and one slice a bit after it
set cn_slots {c0b/c1b/c2b/c3b/c4b/c5b c0x/c1x/c2x/c3x/c4x/c5x vss nd/vdd vbn
  sd0/dnb sd1/vss:a sd2/dn sd3/upb sd4/vss:c sd5/up vss:d out/yn}
set y [cp_channel cn $y $cn_slots]

set steer_n {
  xuo_n  nfet 0.84 0.15  0.5 b  vgp up guo
  xud_n  nfet 0.84 0.15  1.5 b  vgp upb gud
  xdo_s  lvt  0.84 0.15  2.7 b  vgn dn gdo
  xdo_n  nfet 0.84 0.15  3.7 b  gdo dnb vss
  xmdo   nfet 4    0.25  4.9 t  out gdo yn
  xmdd   nfet 4    0.25  6.1 t  yn gdd vdd
  xdd_n  nfet 0.84 0.15  7.3 b  vss dn gdd
  xdd_s  lvt  0.84 0.15  8.3 b  gdd dnb vgn
  xmndc  nfet 0.625 0.25 9.4 t  nd vcn vbn
}
set devices {}
foreach {name type w l x side left gate right} $steer_n {
  lappend devices [list $name [set $type] $w $l [expr {$cp_array_x + $x}] $side [expr {$w < 1 && $side eq "b" ? "high" : ""}]]
}
foreach k {0 1 2 3 4 5} {
  set sx [expr {$cp_array_x + 10.0 + 4.6 * $k}]
  set xsd_w [lindex {0.42 0.42 0.42 0.42 0.84 1.68} $k]
  lappend devices [list xc${k}_na $nfet 0.42 0.15 [expr {$sx + 0.5}] t]
  lappend devices [list xc${k}_nb $nfet 0.42 0.15 [expr {$sx + 1.5}] t]
  lappend devices [list xc${k}_in $nfet 0.42 0.15 [expr {$sx + 3.1}] b]
  lappend devices [list xsd$k $nfet $xsd_w 0.15 [expr {$sx + 4.1}] t]
}
set y [cp_row $y $devices]
set ncode_top $y
# pmos gates come down to the upper tracks, above the nmos wires at the same place
set c_mid {gdo/gdd/vgp vss c0/c1/c2/c3/c4/c5 i0/vgn i1/vss:e i2 i3/gud i4/vss:g i5
  en vcn/upb vcp c0b/c1b/c2b/c3b/c4b/c5b/guo vdd}
set y [cp_channel cm $y $c_mid]
foreach {name type w l x side left gate right} $steer_n {
  cp_wire $name cn cm $left $gate $right
}
foreach k {0 1 2 3 4 5} {
  cp_wire xc${k}_na cn cm c${k}b i$k c${k}x
  cp_wire xc${k}_nb cn cm c${k}x en vss
  cp_wire xc${k}_in cn cm vss c${k}b c$k
  cp_wire xsd$k cn cm sd$k c$k yn
}
# vss lines between the complementary gate wires of the drivers
set gate [lindex $cp_dev(xuo_n) 3]
set gate_shields {}
foreach dx {1.0 3.2 7.8} {
  set x [expr {$cp_array_x + $dx}]
  cp_rect metal1 [expr {$x - 0.115}] [cp_y cn vss] [expr {$x + 0.115}] [expr {$gate + 0.05}] vss
  cp_tap cn vss $x
  lappend gate_shields $x
}
# short vss tracks between the driver inputs, tied to those lines
foreach {key x1 x2 tie} {vss:a 9.6 15.8 1 vss:c 6.6 8.9 0 vss:d 6.6 8.2 0} {
  cp_tap cn $key [lindex $gate_shields $tie]
  cp_widen cp_span cn,$key $x1
  cp_widen cp_span cn,$key $x2
}
foreach net {vss vdd out upb} { cp_reach left cn $net }
cp_reach inner cn up
foreach net {nd vbn sd0 sd1 sd2 sd3 sd4 sd5} { cp_reach right cn $net }

set steer_p {
  xuo_p  0.84 0.15 0.5 vdd - guo
  xmuo   4    0.25 1.9 yp guo out
  xmud   4    0.25 3.1 yp gud vss
  xud_p  0.84 0.15 4.5 gud upb vdd
  xmpcc  0.625 0.25 5.9 pc vcp vbn
}
set devices {}
# xuo_p turns its strips to the channel below, so that guo runs straight across it from the
# drain of xuo_n; its gate takes up from the inner column on a short metal2 jog above it
foreach {name w l x left gate right} $steer_p {
  if {$name eq "xuo_p"} {
    lappend devices [list $name $pfet $w $l [expr {$cp_array_x + $x}] t]
    continue
  }
  lappend devices [list $name $pfet $w $l [expr {$cp_array_x + $x}] b [expr {$w < 0.9 ? "high" : ""}]]
}
foreach k {0 1 2 3 4 5} {
  set sx [expr {$cp_array_x + 10.0 + 4.6 * $k}]
  set xsu_w [lindex {0.42 0.42 0.42 0.84 1.68 3.36} $k]
  lappend devices [list xc${k}_pa $pfet 0.42 0.15 [expr {$sx + 0.5}] b]
  lappend devices [list xc${k}_pb $pfet 0.42 0.15 [expr {$sx + 1.5}] b]
  lappend devices [list xc${k}_ip $pfet 0.42 0.15 [expr {$sx + 3.1}] t]
  lappend devices [list xsu$k $pfet $xsu_w 0.15 [expr {$sx + 4.1}] b high]
}
set y [cp_row $y $devices]
set c_paux {c0b/c1b/c2b/c3b/c4b/c5b/gud yp - vdd pc vbn out su0 su1 su2 su3/vss su4 su5}
set y [cp_channel cp $y $c_paux]
foreach {name w l x left gate right} $steer_p {
  cp_wire $name cm cp $left $gate $right
}
foreach k {0 1 2 3 4 5} {
  set sx [expr {$cp_array_x + 10.0 + 4.6 * $k}]
  cp_wire xc${k}_pa cm cp vdd i$k c${k}b
  cp_wire xc${k}_pb cm cp c${k}b en vdd
  cp_wire xc${k}_ip cm cp vdd c${k}b c$k
  cp_wire xsu$k cm cp su$k c${k}b yp
  # c_kb crosses both code rows between the nand and the inverter
  set x [expr {$sx + 2.3}]
  cp_rect metal1 [expr {$x - 0.115}] [cp_y cn c${k}b] [expr {$x + 0.115}] [cp_y cp c${k}b] c${k}b
  cp_tap cn c${k}b $x
  cp_tap cm c${k}b $x
  cp_tap cp c${k}b $x
}
foreach net {vss vdd vgp vgn upb} { cp_reach left cm $net }
# up to the gate of xuo_p
set cp_track(jog,up) [expr {[lindex $cp_dev(xuo_p) 3] + 0.3}]
cp_drop jog up [expr {$cp_array_x + 0.5}] [expr {[lindex $cp_dev(xuo_p) 3] - 0.1}]
cp_reach inner jog up
cp_shield cm vss:g 9.6
# the track under vgn takes its vss from the source of xdd_n, run on down
set tie [lindex $cp_dev(xdd_n) 0]
cp_rect metal1 [expr {$tie - 0.115}] [cp_y cm vss:e] [expr {$tie + 0.115}] [cp_y cm vss] vss
cp_tap cm vss:e $tie
cp_widen cp_span cm,vss:e 8.4
cp_reach inner cm gud
cp_reach inner cp gud
foreach net {i0 i1 i2 i3 i4 i5 en vcn vcp} { cp_reach right cm $net }
foreach net {vdd out vss} { cp_reach left cp $net }
foreach net {pc vbn su0 su1 su2 su3 su4 su5} { cp_reach right cp $net }
foreach side {guard1 guard2 guard3} {
  cp_reach $side cn vss
  cp_reach $side cp vss
}

# pmos array: the up units and the mirror units, tracks over the rows;
# g is xmgnp, c xmcnp, p xmpc and d the input diode xmpd
set pa_rows {
  {5 5 5 5 5 5 5 5 5 5 5}
  {4 5 4 5 4 5 4 5 4 5 4}
  {g 3 2 4 3 1 3 4 2 3 c}
  {p d d p p 0 d d p d p}
  {c 3 2 4 3 1 3 4 2 3 g}
  {4 5 4 5 4 5 4 5 4 5 4}
  {5 5 5 5 5 5 5 5 5 5 5}
}
set pa_slots {
  {vdd su5} {vdd su5 su4} {vdd su4 su3 su2 su1 vcn vgn} {vdd su0 ib pc vgp vcp}
  {vdd su4 su3 su2 su1 vcn vgn} {vdd su5 su4} {vdd su5}
}
# channel centres on an even 5.35 um pitch, so that the rows mirror about the middle one;
# rows whose bodies face each other keep a well tap between them
set cp_pmos_base [expr {$y + 2.0}]
proc cp_origin {r} { global cp_pmos_base; expr {$cp_pmos_base + 5.35 * $r + ($r % 2 ? -0.18 : 0.18)} }
for {set r 0} {$r < 7} {incr r} {
  set row_y [cp_origin $r]
  if {$r % 2} { lappend tap_lines nsubdiff nsubdiffcont [expr {$row_y + 2.705}] }
  set side [expr {$r % 2 ? "b" : "t"}]
  set ylo [expr {$side eq "t" ? $row_y - 2.18 : $row_y - 2.255}]
  set first [expr {$side eq "t" ? $row_y - 1.98 : $row_y - 1.62}]
  set i 0
  foreach net [lindex $pa_slots $r] {
    set cp_track(pa$r,$net) [expr {$first + 0.6 * $i}]
    incr i
  }
  for {set c 0} {$c < 13} {incr c} {
    set name xpa${r}_$c
    cp_fet $name $pfet 4 2 [cp_col $c] $ylo $side
    lassign $cp_dev($name) xl xr
    cp_tap pa$r vdd $xl
    if {$c == 0 || $c == 12} {
      cp_tie $name [expr {$c == 0 ? "left" : "right"}]
      cp_tap pa$r vdd $xr
      continue
    }
    set code [lindex $pa_rows $r [expr {$c - 1}]]
    if {[string is digit $code]} {
      set drain su$code
    } else {
      set drain [dict get {g vgn c vcn p pc d ib} $code]
    }
    cp_tap pa$r $drain $xr
  }
  foreach net [lindex $pa_slots $r] {
    cp_reach [expr {$net in {vdd vgn vgp} ? "left" : "right"}] pa$r $net
  }
}
# gate straps, shared by row pairs that face each other
foreach r {0 2 4 6} {
  set row_y [cp_origin $r]
  set top [expr {$r == 6 ? $row_y + 2.255 : $row_y + 2.735}]
  cp_rect metal1 [expr {[cp_col 1] - 0.98}] [expr {$row_y + 2.025}] [expr {[cp_col 11] + 0.98}] $top ib
  set cp_track(pagate$r,ib) [expr {($row_y + 2.025 + $top) / 2.0}]
  cp_tap pagate$r ib [cp_col 11]
  cp_reach right pagate$r ib
}
set y [expr {[cp_origin 6] + 2.255}]

# diode references above the array
set y [cp_channel c8 $y {vdd vgp/vcp}]
set y [cp_row $y [list \
  [list xmgp $pfet 0.42 8 [expr {$cp_array_x + 5.0}] t] \
  [list xmcp $pfet 0.42 8 [expr {$cp_array_x + 15.0}] t]]]
set y [cp_channel ct $y {vgp/vcp}]
cp_wire xmgp c8 ct vdd vgp vgp
cp_wire xmcp c8 ct vdd vcp vcp
foreach net {vdd vgp} { cp_reach left c8 $net }
cp_reach right c8 vcp
cp_reach left ct vgp
cp_reach right ct vcp
set ptop $y

# guard rings
proc cp_ring {diff cont x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
      $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
    cp_rect $diff $a $b $c $d
    cp_rect locali $a $b $c $d
  }
  foreach {a b c d} [list [expr {$x1 + 0.4}] [expr {$y1 + 0.065}] [expr {$x2 - 0.4}] [expr {$y1 + 0.235}] \
      [expr {$x1 + 0.4}] [expr {$y2 - 0.235}] [expr {$x2 - 0.4}] [expr {$y2 - 0.065}] \
      [expr {$x1 + 0.065}] [expr {$y1 + 0.4}] [expr {$x1 + 0.235}] [expr {$y2 - 0.4}] \
      [expr {$x2 - 0.235}] [expr {$y1 + 0.4}] [expr {$x2 - 0.065}] [expr {$y2 - 0.4}]] {
    cp_rect $cont $a $b $c $d
  }
}
set ring_left [expr {$cp_array_x - 0.9}]
set ring_right [expr {$cp_array_x + 38.1}]
set nring_top [expr {$ncode_top + 0.65}]
set pring_bottom [expr {$ncode_top + 1.5}]
set pring_top [expr {$ptop + 0.5}]
cp_ring psubdiff psubdiffcont $ring_left 3.0 $ring_right $nring_low_top
cp_ring psubdiff psubdiffcont $ring_left $upper_low $ring_right $nring_top
cp_ring nsubdiff nsubdiffcont $ring_left $pring_bottom $ring_right $pring_top
foreach {diff cont ytap} $tap_lines {
  cp_rect $diff $ring_left $ytap $ring_right [expr {$ytap + 0.3}]
  cp_rect locali $ring_left $ytap $ring_right [expr {$ytap + 0.3}]
  cp_rect $cont [expr {$ring_left + 0.4}] [expr {$ytap + 0.065}] [expr {$ring_right - 0.4}] [expr {$ytap + 0.235}]
}
cp_rect nwell [expr {$ring_left - 0.2}] [expr {$pring_bottom - 0.2}] [expr {$ring_right + 0.2}] [expr {$pring_top + 0.2}]
# rings to the rails: the bottom side straight down, the left sides at the power tracks
set ring_x [expr {$ring_left + 0.15}]
foreach x {12.0 22.0 32.0 42.0} {
  cp_rect metal1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] 3.3 vss
  cp_rect viali [expr {$x - 0.085}] 3.065 [expr {$x + 0.085}] 3.235
  cp_via $x 0.5 vss
}
foreach {ch net} {na0 vss na1 vss na2 vss na3 vss na4 vss na5 vss na6 vss ca vss cb vss cn vss
    pa0 vdd pa1 vdd pa2 vdd pa3 vdd pa4 vdd pa5 vdd pa6 vdd c8 vdd} {
  cp_tap $ch $net $ring_x
  set yv [cp_y $ch $net]
  cp_rect viali [expr {$ring_x - 0.085}] [expr {$yv - 0.085}] [expr {$ring_x + 0.085}] [expr {$yv + 0.085}]
}

# mim capacitors over the arrays and channels: the bottom plate drops by via2 onto a rail
# track in its right margin, the top plate reaches a metal3 island 1.34 um clear of the cap
# on its left, since the generator keeps a bottom-plate metal4 strip on the right edge
set cp_caps {}
proc cp_cap {name w cx cy topch topnet botch botnet} {
  lappend ::cp_caps $name
  dev sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $w l $w bconnect 0
  set xb [expr {$cx + $w / 2.0 + 0.3}]
  set yb [cp_y $botch $botnet]
  cp_rect metal2 [expr {$xb - 0.25}] [expr {$yb - 0.25}] [expr {$xb + 0.25}] [expr {$yb + 0.25}] $botnet
  cp_rect via2 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
  cp_widen cp_span $botch,$botnet $xb
  set yi [cp_y $topch $topnet]
  set xi [expr {$cx - $w / 2.0 - 2.52}]
  cp_rect metal4 [expr {$xi - 0.45}] [expr {$yi - 0.45}] [expr {$cx - $w / 2.0}] [expr {$yi + 0.45}]
  cp_rect metal3 [expr {$xi - 0.45}] [expr {$yi - 0.45}] [expr {$xi + 0.45}] [expr {$yi + 0.45}]
  cp_rect via3 [expr {$xi - 0.2}] [expr {$yi - 0.2}] [expr {$xi + 0.2}] [expr {$yi + 0.2}]
  cp_rect via2 [expr {$xi - 0.15}] [expr {$yi - 0.15}] [expr {$xi + 0.15}] [expr {$yi + 0.15}]
  cp_rect metal2 [expr {$xi - 0.25}] [expr {$yi - 0.25}] [expr {$xi + 0.25}] [expr {$yi + 0.25}] $topnet
  cp_widen cp_span $topch,$topnet $xi
}
set cy [expr {([cp_y na3 vgn] + [cp_y na3 vss]) / 2.0}]
cp_cap xcgn 14 16.1 $cy na3 vgn na3 vss
cp_cap xccn 10 32.6 $cy na3 vcn na3 vss
set cy [expr {([cp_y pa3 vgp] + [cp_y pa3 vdd]) / 2.0}]
cp_cap xcgp 14 16.1 $cy pa3 vgp pa3 vdd
cp_cap xccp 10 32.6 $cy pa3 vcp pa3 vdd
cp_cap xcyp 5.8 20.0 [expr {([cp_y cp yp] + [cp_y cp vss]) / 2.0}] cp yp cp vss
cp_cap xcyn 3.5 25.0 [expr {([cp_y cn yn] + [cp_y cn vss:c]) / 2.0}] cn yn cn vss:c

cp_tracks

# fold the upper part: paint by area, devices one by one
# Upsidedown turns a selection about its own box, so two metal5 markers pin that box
# to the part's edges while it turns.
set width 56.4
set upper_high [expr {$pring_top + 0.2}]
set cp_fold [list $upper_low $upper_high]
foreach yb [list $upper_low [expr {$upper_high - 0.5}]] {
  cp_rect metal5 0 $yb 0.5 [expr {$yb + 0.5}]
}
box 0um ${upper_low}um ${width}um ${upper_high}um
select area
upsidedown
select clear
box 0um ${upper_low}um ${width}um ${upper_high}um
erase metal5
foreach name [concat [array names cp_dev] $cp_caps] {
  select cell $name
  set b [box values]
  if {[lindex $b 1] >= $upper_low * 200} {
    upsidedown
    move to [expr {[lindex $b 0] / 200.0}]um [expr {($upper_low + $upper_high) - [lindex $b 3] / 200.0}]um
  }
  select clear
}
cp_risers

# frame: rails and pins
set height [expr {$upper_high + 0.7}]
cp_rect metal2 0 0 $width 1.0 vss
cp_rect metal2 0 1.5 $width 2.5 vdd
pin vss metal2 0 0 $width 1.0
pin vdd metal2 0 1.5 $width 2.5
# dn and dnb rise straight from a gate of theirs
foreach {net name} {dn xdo_s dnb xdd_s} {
  lassign $cp_dev($name) xl xr
  set cp_column(gate,$net) [expr {($xl + $xr) / 2.0}]
  set cp_riser(gate,$net) [cp_y cn $net]
}
foreach {side net} {left upb left out inner up gate dn gate dnb right en right ib right i0 right i1
    right i2 right i3 right i4 right i5} {
  set x $cp_column($side,$net)
  set b [tcl::mathfunc::max {*}[lmap v $cp_riser($side,$net) {cp_actual $v}]]
  cp_rect metal1 [expr {$x - 0.13}] $b [expr {$x + 0.13}] [expr {$height - 0.14}] $net
  cp_rect metal1 [expr {$x - 0.16}] [expr {$height - 0.51}] [expr {$x + 0.16}] [expr {$height - 0.14}] $net
  cp_rect via1 [expr {$x - 0.13}] [expr {$height - 0.455}] [expr {$x + 0.13}] [expr {$height - 0.195}]
  cp_rect metal2 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height $net
  pin $net metal2 [cp_num [expr {$x - 0.15}]] [cp_num [expr {$height - 0.6}]] [cp_num [expr {$x + 0.15}]] [cp_num $height]
}


# cancellation dac

load qdac -force

# drawing helpers
proc qd_rect {layer x1 y1 x2 y2} {
  rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc qd_via {x y} {
  qd_rect metal1 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
  qd_rect metal2 [expr {$x - 0.215}] [expr {$y - 0.185}] [expr {$x + 0.215}] [expr {$y + 0.185}]
  qd_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# routing channels of metal2 tracks
# Nets listed in one slot share a track, so their spans must not overlap. A shield slot is a vss
# track across the channel, and a dash slot stays empty.
proc qd_channel {channel ybottom slots} {
  global qd_track qd_shields
  set i 0
  foreach slot $slots {
    foreach net $slot {
      set y [expr {$ybottom + 0.3 + 0.51 * $i}]
      if {$net eq "shield"} {
        lappend qd_shields [list $channel $y]
      } elseif {$net ne "-"} {
        set qd_track($channel,$net) $y
      }
    }
    incr i
  }
  return [expr {$ybottom + 0.6 + 0.51 * ($i - 1)}]
}

proc qd_reach {channel net x} {
  global qd_extent qd_track
  if {![info exists qd_track($channel,$net)]} {error "no track $net in $channel"}
  if {[info exists qd_extent($channel,$net)]} {
    lassign $qd_extent($channel,$net) xmin xmax
    set qd_extent($channel,$net) [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
  } else {
    set qd_extent($channel,$net) [list $x $x]
  }
}

proc qd_tracks {} {
  global qd_extent qd_track qd_shields qd_spinex
  foreach shield $qd_shields {
    lassign $shield channel y
    set xmax 0
    foreach key [array names qd_extent $channel,*] {
      set xmax [expr {max($xmax, [lindex $qd_extent($key) 1])}]
    }
    set x $qd_spinex(vss)
    qd_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.185}] [expr {$xmax + 0.25}] [expr {$y + 0.185}]
    qd_via $x $y
  }
  # Out runs at minimum width, which halves its crossings and widens its gaps.
  foreach key [array names qd_extent] {
    lassign $qd_extent($key) xmin xmax
    set y $qd_track($key)
    set half [expr {[lindex [split $key ,] 1] eq "out" ? 0.07 : 0.185}]
    qd_rect metal2 [expr {$xmin - 0.25}] [expr {$y - $half}] [expr {$xmax + 0.25}] [expr {$y + $half}]
  }
}

# strip down to its track
proc qd_down {x ytop channel net dx} {
  global qd_track qd_tap
  set y $qd_track($channel,$net)
  qd_rect metal1 [expr {$x - 0.115}] [expr {$y - 0.215}] [expr {$x + 0.115}] $ytop
  qd_via [expr {$x + $dx}] $y
  qd_reach $channel $net [expr {$x + $dx}]
  lassign $qd_tap ytap rail
  if {$net eq $rail} {
    qd_rect viali [expr {$x - 0.085}] [expr {$ytap - 0.085}] [expr {$x + 0.085}] [expr {$ytap + 0.085}]
  }
}

# gate up to its track
proc qd_up {x ybottom channel net half} {
  global qd_track
  set y $qd_track($channel,$net)
  qd_rect metal1 [expr {$x - $half}] $ybottom [expr {$x + $half}] [expr {$y + 0.215}]
  qd_via $x $y
  qd_reach $channel $net $x
}

# vertical join of tracks
proc qd_span {x net channels {ylow {}} {yhigh {}} {half 0.185}} {
  global qd_track
  set levels {}
  foreach channel $channels {
    lappend levels $qd_track($channel,$net)
    qd_via $x $qd_track($channel,$net)
    qd_reach $channel $net $x
  }
  if {$ylow ne {}} {lappend levels $ylow}
  if {$yhigh ne {}} {lappend levels $yhigh}
  qd_rect metal1 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$levels] - 0.215}] \
    [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$levels] + 0.215}]
}

# tap strip under a row
# Every rail strip that crosses the tap strip contacts it.
proc qd_tap_strip {kind x1 x2 y} {
  if {$kind eq "p"} {
    set diffusion nsubdiff
    set contact nsubdiffcont
  } else {
    set diffusion psubdiff
    set contact psubdiffcont
  }
  qd_rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  qd_rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
  qd_rect locali $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# kit transistor
# The origin sits at (x, y), with gate contacts up and strips down. dev centres the cell box, and a
# pfet's nwell puts its origin 0.085 above that centre. A small device pushes its strip vias outward,
# so that its two strips clear each other.
proc qd_fet {kind name x y w l nf gate nets gatechannel stripchannel {dummy 0}} {
  global qd_taps qd_tap qd_local
  switch $kind {
    n  {set type sky130_fd_pr__nfet_01v8; set ymid -0.155; set padgap 0.16}
    nl {set type sky130_fd_pr__nfet_01v8_lvt; set ymid -0.155; set padgap 0.16}
    p  {set type sky130_fd_pr__pfet_01v8; set ymid -0.18; set padgap 0.205}
  }
  set qd_tap $qd_taps([string index $kind 0])
  dev $type $name $x [expr {$kind eq "p" ? $y - 0.085 : $y}] w $w l $l nf $nf guard 0 topc 1 botc 0
  set top [expr {$y + $ymid + $w / 2.0}]
  set bottom [expr {$y + $ymid - $w / 2.0}]
  set pitch [expr {$l + 0.29}]
  set half [expr {max($l / 2.0 - 0.02, 0.145)}]
  set padbottom [expr {$top + $padgap}]
  set padtop [expr {$padbottom + 0.23}]
  if {$nf > 1} {
    set xfirst [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    qd_rect metal1 [expr {$xfirst - $half}] $padbottom [expr {2 * $x - $xfirst + $half}] $padtop
  }
  set small [expr {$nf == 1 && $l < 0.5}]
  for {set i 0} {$i <= $nf} {incr i} {
    set xstrip [expr {$x + ($i - $nf / 2.0) * $pitch}]
    set dx [expr {$small ? ($i == 0 ? -0.15 : 0.15) : 0}]
    if {[lindex $nets $i] eq "local"} {
      qd_rect metal1 [expr {$xstrip - 0.115}] [expr {$qd_local - 0.115}] [expr {$xstrip + 0.115}] [expr {$bottom + 0.03}]
    } else {
      qd_down $xstrip [expr {$bottom + 0.03}] $stripchannel [lindex $nets $i] $dx
    }
  }
  if {$dummy} {
    set xstrip [expr {$x + $nf / 2.0 * $pitch}]
    qd_rect metal1 [expr {$x + $half - 0.05}] $padbottom [expr {$xstrip + 0.115}] $padtop
    qd_rect metal1 [expr {$xstrip - 0.115}] [expr {$top - 0.03}] [expr {$xstrip + 0.115}] $padtop
  } else {
    qd_up $x [expr {$padtop - 0.03}] $gatechannel $gate [expr {$small ? 0.145 : 0.185}]
  }
}

# tap strip tie
proc qd_tie {x ytap channel rail} {
  global qd_tap
  set qd_tap [list $ytap $rail]
  qd_down $x [expr {$ytap + 0.15}] $channel $rail 0
}

# strips of a steering device, inner net toward the cell centre
proc qd_sides {side inner outer} {
  return [expr {$side > 0 ? [list $inner $outer] : [list $outer $inner]}]
}

# local bar under a steering row
proc qd_bar {y xs} {
  qd_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$y - 0.115}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$y + 0.115}]
}

# dump strip up to the mid track of the gate channel
# The mid strips of two neighbouring cells face each other, so that mid rises between them, away
# from every out strip, and never crosses the out track.
proc qd_rise {x ylow channel net} {
  global qd_track
  set y $qd_track($channel,$net)
  qd_rect metal1 [expr {$x - 0.115}] [expr {$ylow - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.215}]
  qd_via $x $y
  qd_reach $channel $net $x
}

# alternating finger strips
proc qd_alternate {a b nf} {
  set nets {}
  for {set i 0} {$i <= $nf} {incr i} {lappend nets [expr {$i % 2 ? $b : $a}]}
  return $nets
}

# transistor row
proc qd_row {x y gatechannel stripchannel devices} {
  foreach {kind name w l nf gate nets} $devices {
    set half [expr {$nf == 1 && $l < 0.5 ? 0.605 : $nf * ($l + 0.29) / 2.0 + 0.185}]
    set x [expr {$x + $half}]
    qd_fet $kind $name $x $y $w $l $nf $gate $nets $gatechannel $stripchannel
    set x [expr {$x + $half + 0.3}]
  }
  return $x
}

# binary array order
# Each pair of labels sits at one distance either side of the centre cell, which is bit 0.
proc qd_plan {pairs} {
  set left {}
  set right {}
  foreach pair $pairs {
    set left [linsert $left 0 [lindex $pair 0]]
    lappend right [lindex $pair 1]
  }
  return [concat d $left 0 $right d]
}

proc qd_pin {net x} {
  global qd_ypin qd_height
  qd_via $x $qd_ypin
  qd_rect metal2 [expr {$x - 0.15}] $qd_ypin [expr {$x + 0.15}] $qd_height
  set edges [list [expr {$x - 0.15}] [expr {$qd_height - 0.6}] [expr {$x + 0.15}] $qd_height]
  pin $net metal2 {*}[lmap edge $edges {format %.3f $edge}]
}

# mim capacitors over the spines and the bias rows
# The top plate leaves through a metal4 tab to a metal3 island 1.3 um left of the plate. The bottom
# plate takes its via2 in the metal3 margin right of the mim, since a via2 may not touch the mim.
# Their metal2 strips to the spines run in row bands, where no channel track lies.
proc qd_via2 {x y} {
  qd_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  qd_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  qd_rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc qd_strip {net y x} {
  global qd_spinex qd_spinelevels
  set xstrip $qd_spinex($net)
  qd_rect metal2 [expr {min($x, $xstrip) - 0.3}] [expr {$y - 0.3}] \
    [expr {max($x, $xstrip) + 0.3}] [expr {$y + 0.3}]
  qd_via $xstrip $y
  lappend qd_spinelevels($net) $y
}

proc qd_mim {name w cx cy top ytab bottom ybottom} {
  dev sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $w l $w
  set xisland [expr {$cx - $w / 2.0 - 2.53}]
  qd_rect metal4 [expr {$xisland - 0.3}] [expr {$ytab - 0.3}] [expr {$cx - $w / 2.0 - 0.235}] [expr {$ytab + 0.3}]
  qd_rect via3 [expr {$xisland - 0.2}] [expr {$ytab - 0.2}] [expr {$xisland + 0.2}] [expr {$ytab + 0.2}]
  qd_via2 $xisland $ytab
  qd_strip $top $ytab $xisland
  set xmargin [expr {$cx + $w / 2.0 - 0.1}]
  qd_via2 $xmargin $ybottom
  if {$bottom ne {}} {qd_strip $bottom $ybottom $xmargin}
}

apply {{} {
  global qd_track qd_extent qd_taps qd_spinex qd_spinelevels qd_ypin qd_height qd_shields qd_local
  foreach table {qd_track qd_extent qd_spinelevels} {array unset $table}
  set qd_shields {}

  # spines
  # Out sits alone at the edge, and the rails part the bias spines from the steering gates.
  set spines {
    out - mid vss vbn vbpq vcn vgn vgp vcp vbp vbs ib vdd -
    gr0 gr1 gr2 gr3 gr4 gr5 gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4
  }
  set i 0
  foreach net $spines {
    set qd_spinex($net) [expr {1.0 + 0.6 * $i}]
    incr i
  }
  set xleft [expr {1.0 + 0.6 * $i + 1.0}]
  set qd_pins {}
  set ports {ib out}
  set y 3.0
  set xmax 0
  set bands {}

  # code array
  set y [qd_channel code_strip $y {vss ra vbpq}]
  set yrow [expr {$y + 1.6}]
  lappend bands [expr {$yrow - 0.35}]
  set y [qd_channel code_gate [expr {$yrow + 0.85}] {gr5 gr4 gr3 gr2 gr1 gr0 vcn}]
  set qd_taps(n) [list [expr {$yrow - 1.235}] vss]
  set x [qd_row $xleft $yrow code_gate code_strip [list \
    n xr5 1 2 32 gr5 [qd_alternate vss ra 32] n xr4 1 2 16 gr4 [qd_alternate vss ra 16] \
    n xr3 1 2 8 gr3 [qd_alternate vss ra 8] n xr2 1 2 4 gr2 [qd_alternate vss ra 4] \
    n xr1 1 2 2 gr1 [qd_alternate vss ra 2] n xr0 1 2 1 gr0 {vss ra} \
    n xrac 0.42 0.25 1 vcn {vbpq ra}]]
  qd_tap_strip n $xleft $x [lindex $qd_taps(n) 0]
  set xmax [expr {max($xmax, $x)}]

  # prescale line and references
  set y [qd_channel prescale_strip $y {vss ns vbs vbp ib vcn vcp {xcn xcpn} vbn}]
  set yrow [expr {$y + 1.6}]
  lappend bands [expr {$yrow - 0.35}]
  set y [qd_channel prescale_gate [expr {$yrow + 0.85}] {vbs vcn shield enb en}]
  set qd_taps(n) [list [expr {$yrow - 1.235}] vss]
  set x [qd_row $xleft $yrow prescale_gate prescale_strip [list \
    n xmns 1 2 32 vbs [qd_alternate vss ns 32] n xmnsc 0.42 0.25 1 vcn {vbs ns} \
    n xmcn1 0.42 16 1 vcn {vcn xcn} n xmcn2 0.42 16 1 vcn {xcn vss} \
    n xmcpn1 0.42 16 1 vcn {vcp xcpn} n xmcpn2 0.42 16 1 vcn {xcpn vss} \
    n xgp_n 0.42 0.15 1 en {vbp ib} n xgs_off 0.42 0.15 1 enb {vbs vss} n xgn_off 0.42 0.15 1 enb {vbn vss}]]
  qd_tap_strip n $xleft $x [lindex $qd_taps(n) 0]
  set xmax [expr {max($xmax, $x)}]

  # references, diode and switches
  set y [qd_channel reference_strip $y {{mid prx} vss vdd {xgn xgpn xcp xgp pre} vgn vgp vbn ib vcn vbs vbp vbpq vcp}]
  set ynrow [expr {$y + 1.35}]
  set yprow [expr {$y + 3.1}]
  lappend bands [expr {$yprow - 0.35}]
  set y [qd_channel reference_gate [expr {$yprow + 2.36}] {mid shield vgn ib vbp vcp vgp shield enb en shield}]
  set qd_taps(n) [list [expr {$ynrow - 1.05}] vss]
  set qd_taps(p) [list [expr {$yprow - 2.76}] vdd]
  set x [qd_row $xleft $ynrow reference_gate reference_strip {
    n xmgn1 0.42 16 1 vgn {vgn xgn} n xmgn2 0.42 16 1 vgn {xgn vss}
    n xmgpn1 0.42 16 1 vgn {vgp xgpn} n xmgpn2 0.42 16 1 vgn {xgpn vss}
    n xmid 0.42 8 1 mid {mid vss}
  }]
  qd_tap_strip n $xleft $x [lindex $qd_taps(n) 0]
  set xpstart [expr {$x + 2.0}]
  set x [qd_row $xpstart $yprow reference_gate reference_strip [list \
    p xmpre1 4 2 2 vbp {prx vdd prx} p xmqd 4 2 5 ib [qd_alternate vdd ib 5] p xmpre2 4 2 2 vbp {pre prx pre} \
    p xmcnp 4 2 1 vbp {vdd vcn} p xmgnp 4 2 1 vbp {vdd vgn} p xmprec 0.42 0.25 1 vcp {vbs pre} \
    p xmcp1 0.42 8 1 vcp {vcp xcp} p xmcp2 0.42 8 1 vcp {xcp vdd} \
    p xmgp1 0.42 8 1 vgp {vgp xgp} p xmgp2 0.42 8 1 vgp {xgp vdd} \
    p xgp_p 0.42 0.15 1 enb {vbp ib} p xgp_off 0.42 0.15 1 en {vbp vdd} p xgq_off 0.42 0.15 1 en {vbpq vdd}]]
  qd_tap_strip p $xpstart $x [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xpstart - 0.8}] [expr {$yprow - 3.2}] [expr {$x + 0.8}] [expr {$yprow + 2.45}]
  set xmax [expr {max($xmax, $x)}]
  set ydeck $y

  foreach {net channels} {
    vss {code_strip prescale_strip reference_strip} vbpq {code_strip reference_strip}
    vbs {prescale_strip prescale_gate reference_strip} vbp {prescale_strip reference_strip reference_gate}
    ib {prescale_strip reference_strip reference_gate} vbn prescale_strip vcn {code_gate prescale_strip prescale_gate reference_strip}
    gr5 code_gate gr4 code_gate gr3 code_gate gr2 code_gate gr1 code_gate gr0 code_gate
    vcp {prescale_strip reference_strip reference_gate} vgn {reference_strip reference_gate}
    vgp {reference_strip reference_gate} mid {reference_strip reference_gate}
    vbn reference_strip vdd reference_strip
  } {
    lappend spinechannels($net) {*}$channels
  }

  # binary arrays, common centroid by bit
  set pattern {{4 4} {3 3} {4 4} {2 2} {4 4} {3 3} {4 4} {1 1} {4 4} {3 3} {4 4} {2 2} {4 4} {3 3} {4 4}}

  # sink cells
  set steergate sink_steer_gate
  set steerstrip sink_steer_strip
  set y [qd_channel sink_steer_strip $y {vss vbn - - zs0 zs1 zs2 zs3 zs4 mid - out}]
  set ysteer [expr {$y + 1.25}]
  set ybar [expr {$ysteer - 0.7}]
  lappend bands [expr {$ysteer - 0.2}]
  set y [qd_channel sink_steer_gate [expr {$ysteer + 0.6}] {
    mid gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 shield vgn vcn
  }]
  set y [qd_channel sink_strip $y {zs0 zs1 zs2 zs3 zs4 vss ys0 ys1 ys2 ys3 ys4 ysx nq}]
  set yunit [expr {$y + 1.6}]
  lappend bands [expr {$yunit - 0.35}]
  set y [qd_channel sink_gate [expr {$yunit + 0.85}] {vbn vgn}]
  set qd_taps(n) [list [expr {$yunit - 1.235}] vss]
  set x [expr {$xleft + 1.4}]
  set i 0
  # Every other cell is mirrored, so that the line cells' strips pair at one cell edge and mid strips at
  # the other.
  foreach bit [qd_plan [concat $pattern {{q q} {q q} {x d}}]] {
    set side [expr {$i % 2 ? -1 : 1}]
    set xout [expr {$x - 0.75 * $side}]
    set xdump [expr {$x + 0.75 * $side}]
    set xedge [expr {$x + 1.5 * $side}]
    set inner [list $x [expr {$x + 0.48 * $side}]]
    set qd_local $ybar
    switch $bit {
      d {
        qd_fet n xsdummy$i $x $yunit 1 2 1 vss {vss vss} sink_gate sink_strip 1
      }
      x {
        qd_fet n xsx $x $yunit 1 2 1 vbn {vss ysx} sink_gate sink_strip
        qd_rise $x $ybar sink_strip ysx
        qd_fet n xsxd $xdump $ysteer 0.42 0.25 1 vgn [qd_sides $side local local] $steergate $steerstrip
        qd_rise $xedge $ybar $steergate mid
        qd_bar $ybar $inner
        qd_bar $ybar [list [expr {$x + 1.02 * $side}] $xedge]
      }
      q {
        qd_fet n xmnq_$i $x $yunit 1 2 1 vbn {vss nq} sink_gate sink_strip
        qd_rise $x $ybar sink_strip nq
        qd_fet n xmnqc_$i $xdump $ysteer 0.42 0.25 1 vcn [qd_sides $side local vbn] $steergate $steerstrip
        qd_bar $ybar $inner
      }
      default {
        qd_fet n xs${bit}_$i $x $yunit 1 2 1 vbn [list vss ys$bit] sink_gate sink_strip
      }
    }
    set x [expr {$x + 3.0}]
    incr i
  }
  set xcells [expr {$x - 3.0 + 1.3}]
  qd_tap_strip n $xleft $xcells [expr {$ysteer - 0.95}]
  qd_tie [expr {$xleft + 1.4}] [expr {$ysteer - 0.95}] sink_steer_strip vss
  set cascodes {}
  for {set k 0} {$k < 5} {incr k} {
    set nf [expr {1 << $k}]
    lappend cascodes n xs${k}c 0.84 0.5 $nf vgn [qd_alternate ys$k zs$k $nf]
  }
  set x [qd_row [expr {$xcells + 1.0}] $yunit sink_gate sink_strip $cascodes]
  set xcascodes $x
  qd_tap_strip n $xleft $x [lindex $qd_taps(n) 0]

  # switch row
  # A bit's two switches sit beside out and mid, so that only the static unit drains cross the array.
  # Their size sets only the charge that their gates inject, since the cascodes fix the current.
  set x [expr {$xcascodes + 0.5}]
  for {set k 0} {$k < 5} {incr k} {
    qd_span $x zs$k {sink_strip sink_steer_strip}
    set x [expr {$x + 0.6}]
  }
  set switches {}
  foreach k {0 1 2 3 4} nf {1 1 1 2 4} {
    lappend switches n xs${k}o 0.42 0.5 $nf gso$k [qd_alternate zs$k out $nf] n xs${k}d 0.42 0.5 $nf gsd$k [qd_alternate zs$k mid $nf]
  }
  set x [qd_row [expr {$x + 0.3}] $ysteer $steergate $steerstrip $switches]
  qd_span [expr {$x + 0.3}] mid {sink_steer_strip sink_steer_gate}
  set xswitches [expr {$x + 0.9}]
  qd_tap_strip n $xleft $xswitches [expr {$ysteer - 0.95}]
  set xmax [expr {max($xmax, $x)}]
  foreach net {vgn vcn} {
    lappend spinechannels($net) sink_steer_gate
  }
  foreach {net channels} {
    out sink_steer_strip mid sink_steer_gate vbn {sink_steer_strip sink_gate} vss {sink_steer_strip sink_strip}
    vgn sink_gate
  } {
    lappend spinechannels($net) {*}$channels
  }

  # source cells
  set steergate source_steer_gate
  set steerstrip source_steer_strip
  # Their steering row sits above the units, so that the logic above reaches its gate channel.
  set y [qd_channel source_strip $y {vdd yp0 yp1 yp2 yp3 yp4 ypx ypy pq pc pqx}]
  set yunit [expr {$y + 3.1}]
  lappend bands [expr {$yunit - 0.35}]
  set y [qd_channel source_gate [expr {$yunit + 2.36}] {vbpq}]
  set y [qd_channel source_steer_strip $y {vdd vbpq vbn ypx ypy pq pc yp0 yp1 yp2 yp3 yp4 zpx zp0 zp1 zp2 zp3 zp4 mid - out}]
  set ysteer [expr {$y + 1.3}]
  set ybar [expr {$ysteer - 0.72}]
  set qd_local $ybar
  lappend bands [expr {$ysteer - 0.2}]
  set y [qd_channel source_steer_gate [expr {$ysteer + 0.65}] {
    mid - gpo0 gpo1 gpo2 gpo3 gpo4 gpox gpd0 gpd1 gpd2 gpd3 gpd4 gpdx shield vgp vcp
  }]
  set qd_taps(p) [list [expr {$yunit - 2.76}] vdd]
  set x [expr {$xleft + 1.4}]
  set i 0
  set diode 0
  foreach bit [qd_plan [concat $pattern {{y y} {a b} {c c} {b a} {c c} {y x}}]] {
    set side [expr {$i % 2 ? -1 : 1}]
    set xout [expr {$x - 0.75 * $side}]
    set xdump [expr {$x + 0.75 * $side}]
    set xedge [expr {$x + 1.5 * $side}]
    if {$bit eq "y"} {
      qd_rise $xedge $ybar $steergate mid
      qd_bar $ybar [list [expr {$x + 1.02 * $side}] $xedge]
    }
    switch $bit {
      d {
        qd_fet p xpdummy$i $x $yunit 4 2 1 vdd {vdd vdd} source_gate source_strip 1
      }
      x {
        qd_fet p xpx $x $yunit 4 2 1 vbpq {vdd ypx} source_gate source_strip
      }
      y {
        qd_fet p xpy_$i $x $yunit 4 2 1 vbpq {vdd ypy} source_gate source_strip
        qd_fet p xpyd_$i $xdump $ysteer 0.42 0.25 1 vgp [qd_sides $side ypy local] $steergate $steerstrip
      }
      a {
        qd_fet p xmpq1_$i $x $yunit 4 2 1 vbpq {vdd pqx} source_gate source_strip
      }
      b {
        qd_fet p xmpq2_$i $x $yunit 4 2 1 vbpq {pqx pq} source_gate source_strip
        if {!$diode} {
          qd_fet p xmpqc $xdump $ysteer 0.42 0.25 1 vcp [qd_sides $side vbpq pq] $steergate $steerstrip
          set diode 1
        }
      }
      c {
        qd_fet p xmpc_$i $x $yunit 4 2 1 vbpq {vdd pc} source_gate source_strip
        qd_fet p xmpcc_$i $xdump $ysteer 0.42 0.25 1 vcp [qd_sides $side vbn pc] $steergate $steerstrip
      }
      default {
        qd_fet p xp${bit}_$i $x $yunit 4 2 1 vbpq [list vdd yp$bit] source_gate source_strip
      }
    }
    set x [expr {$x + 3.0}]
    incr i
  }
  set xcells [expr {$x - 3.0 + 1.3}]
  set x [expr {$xcells + 0.5}]
  foreach net {yp0 yp1 yp2 yp3 yp4 ypx ypy pq pc} {
    qd_span $x $net {source_steer_strip source_strip}
    set x [expr {$x + 0.6}]
  }
  set cascodes {}
  for {set k 0} {$k < 5} {incr k} {
    set nf [expr {1 << $k}]
    lappend cascodes p xp${k}c 0.42 0.5 $nf vgp [qd_alternate yp$k zp$k $nf]
  }
  lappend cascodes p xpxc 0.42 0.5 1 vgp {ypx zpx}
  foreach k {0 1 2 3 4 x} nf {1 1 1 2 4 1} {
    lappend cascodes p xp${k}o 0.42 0.5 $nf gpo$k [qd_alternate zp$k out $nf] p xp${k}d 0.42 0.5 $nf gpd$k [qd_alternate zp$k mid $nf]
  }
  set x [qd_row [expr {$x + 0.6}] $ysteer $steergate $steerstrip $cascodes]
  qd_span [expr {$x + 0.3}] mid {source_steer_strip source_steer_gate}
  set x [expr {$x + 0.9}]
  set xcascodes [expr {max($xcascodes, $xswitches, $x)}]
  qd_tap_strip p $xleft $x [expr {$ysteer - 0.97}]
  qd_tie [expr {$xleft + 1.4}] [expr {$ysteer - 0.97}] source_steer_strip vdd
  qd_tap_strip p $xleft $xcells [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xleft - 0.8}] [expr {$yunit - 3.2}] [expr {$xcells + 0.8}] [expr {$ysteer + 0.65}]
  qd_rect nwell [expr {$xcells + 0.8}] [expr {$ysteer - 1.6}] [expr {$x + 0.8}] [expr {$ysteer + 0.65}]
  set xmax [expr {max($xmax, $x)}]
  foreach net {vgp vcp} {
    lappend spinechannels($net) source_steer_gate
  }
  foreach {net channels} {
    out source_steer_strip mid source_steer_gate vbpq {source_steer_strip source_gate} vbn source_steer_strip
    vdd {source_steer_strip source_strip}
  } {
    lappend spinechannels($net) {*}$channels
  }
  set y [expr {$y + 0.3}]

  # logic rows
  set y [qd_channel logic_nstrip $y {
    gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 gr0 gr1 gr2 gr3 gr4 vss - - shield
    {so0x1 so1x1 so2x1 so3x1 so4x1 c0b c1b c2b c3b c4b c5b} {so0b so1b so2b so3b so4b}
    {so0 so1 so2 so3 so4} {po0 po1 po2 po3 po4} {po0b po1b po2b po3b po4b}
    {gpo0 gpo1 gpo2 gpo3 gpo4 vbs} {gpd0 gpd1 gpd2 gpd3 gpd4 gr5}
  }]
  set ynrow [expr {$y + 1.35}]
  lappend bands [expr {$ynrow - 0.35}]
  set y [qd_channel logic_ngate [expr {$ynrow + 0.65}] {
    pos_win neg_winb {q0 q1 q2 q3 q4 i0 i1 i2 i3 i4 i5}
    {so0b so1b so2b so3b so4b c0b c1b c2b c3b c4b c5b} {so0 so1 so2 so3 so4}
    {po0 po1 po2 po3 po4} {po0b po1b po2b po3b po4b}
  }]
  set y [qd_channel logic_pstrip $y {
    vdd {gpo0 gpo1 gpo2 gpo3 gpo4 gso0 gso1 gso2 gso3 gso4} {gpd0 gpd1 gpd2 gpd3 gpd4 gsd0 gsd1 gsd2 gsd3 gsd4}
    {so0b so1b so2b so3b so4b c0b c1b c2b c3b c4b c5b} {so0 so1 so2 so3 so4 gr0 gr1 gr2 gr3 gr4 gr5}
    {po0x po1x po2x po3x po4x vbs} {po0 po1 po2 po3 po4} {po0b po1b po2b po3b po4b}
  }]
  set yprow [expr {$y + 1.5}]
  lappend bands [expr {$yprow - 0.35}]
  set y [qd_channel logic_pgate [expr {$yprow + 0.78}] {
    pos_win neg_winb {so0b so1b so2b so3b so4b c0b c1b c2b c3b c4b c5b}
    {po0 po1 po2 po3 po4 so0 so1 so2 so3 so4} {po0b po1b po2b po3b po4b} {q0 q1 q2 q3 q4 i0 i1 i2 i3 i4 i5}
  }]
  set qd_taps(n) [list [expr {$ynrow - 1.05}] vss]
  set qd_taps(p) [list [expr {$yprow - 1.2}] vdd]

  set x $xleft
  set logic {logic_nstrip logic_ngate logic_pstrip logic_pgate}

  # code bits
  for {set k 0} {$k < 6} {incr k} {
    qd_span $x i$k {logic_ngate logic_pgate}
    lappend qd_pins [list i$k $x logic_pgate]
    set x [expr {$x + 0.95}]
    qd_fet n xc${k}_n $x $ynrow 0.42 0.15 1 i$k [list c${k}b vss] logic_ngate logic_nstrip
    qd_fet p xc${k}_p $x $yprow 0.84 0.15 1 i$k [list c${k}b vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xsr${k}_n $x $ynrow 0.42 0.15 1 i$k [list gr$k vbs] logic_ngate logic_nstrip
    qd_fet p xsr${k}_p $x $yprow 0.42 0.15 1 c${k}b [list gr$k vbs] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xsr${k}_o $x $ynrow 0.42 0.15 1 c${k}b [list gr$k vss] logic_ngate logic_nstrip
    set x [expr {$x + 0.95}]
    qd_span $x c${k}b $logic
    set x [expr {$x + 0.6}]
    qd_span $x gr$k {logic_nstrip logic_pstrip}
    set x [expr {$x + 0.95}]
  }

  # steering gate slices
  # The slices sit on the 1.5 um grid of the source cells, so that the gpo and gpd joins drop into
  # the array's gate channel halfway between its steering gates.
  set steps [expr {round(($x + 15.75 - $xleft - 1.4) * 200) % 300}]
  set x [expr {$x + (300 - $steps) % 300 / 200.0}]
  set gates [list source_steer_gate logic_nstrip logic_pstrip]
  for {set k 0} {$k < 5} {incr k} {
    qd_fet n xso${k}_n0 $x $ynrow 0.42 0.15 1 q$k [list so${k}b so${k}x1] logic_ngate logic_nstrip
    qd_fet p xso${k}_p0 $x $yprow 0.42 0.15 1 q$k [list so${k}b vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xso${k}_n1 $x $ynrow 0.42 0.15 1 pos_win [list so${k}x1 vss] logic_ngate logic_nstrip
    qd_fet p xso${k}_p1 $x $yprow 0.42 0.15 1 pos_win [list so${k}b vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xso${k}i_n $x $ynrow 0.42 0.15 1 so${k}b [list so$k vss] logic_ngate logic_nstrip
    qd_fet p xso${k}i_p $x $yprow 0.84 0.15 1 so${k}b [list so$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 0.95}]
    qd_span $x so${k}b $logic
    set x [expr {$x + 0.6}]
    qd_span $x so$k $logic
    set x [expr {$x + 0.95}]
    qd_fet n xgso${k}_n $x $ynrow 0.42 0.15 1 so${k}b [list gso$k vss] logic_ngate logic_nstrip
    qd_fet p xgso${k}_p $x $yprow 0.84 0.15 1 so${k}b [list gso$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_span $x gso$k {logic_nstrip logic_pstrip}
    qd_span [expr {$x + 0.7}] q$k {logic_ngate logic_pgate}
    lappend qd_pins [list q$k [expr {$x + 0.7}] logic_pgate]
    set x [expr {$x + 1.4}]
    qd_span $x gsd$k {logic_nstrip logic_pstrip}
    set x [expr {$x + 1.4}]
    qd_fet n xgsd${k}_n $x $ynrow 0.42 0.15 1 so$k [list gsd$k vss] logic_ngate logic_nstrip
    qd_fet p xgsd${k}_p $x $yprow 0.84 0.15 1 so$k [list gsd$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 0.95}]
    qd_span $x po$k $logic
    set x [expr {$x + 0.6}]
    qd_span $x po${k}b $logic
    set x [expr {$x + 0.95}]
    qd_fet n xpo${k}_na $x $ynrow 0.42 0.15 1 q$k [list po$k vss] logic_ngate logic_nstrip
    qd_fet p xpo${k}_pa $x $yprow 0.84 0.15 1 q$k [list po${k}x vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xpo${k}_nb $x $ynrow 0.42 0.15 1 neg_winb [list po$k vss] logic_ngate logic_nstrip
    qd_fet p xpo${k}_pb $x $yprow 0.84 0.15 1 neg_winb [list po$k po${k}x] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xpo${k}i_n $x $ynrow 0.42 0.15 1 po$k [list po${k}b vss] logic_ngate logic_nstrip
    qd_fet p xpo${k}i_p $x $yprow 0.84 0.15 1 po$k [list po${k}b vdd] logic_pgate logic_pstrip
    set x [expr {$x + 0.95}]
    qd_span $x gpo$k $gates
    set x [expr {$x + 1.5}]
    qd_span $x gpd$k $gates
    set x [expr {$x + 0.95}]
    qd_fet n xgpo${k}_s $x $ynrow 0.42 0.15 1 po$k [list gpo$k vss] logic_ngate logic_nstrip
    qd_fet p xgpo${k}_p $x $yprow 0.84 0.15 1 po$k [list gpo$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xgpd${k}_s $x $ynrow 0.42 0.15 1 po${k}b [list gpd$k vss] logic_ngate logic_nstrip
    qd_fet p xgpd${k}_p $x $yprow 0.84 0.15 1 po${k}b [list gpd$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
  }
  set x [expr {$x - 0.45}]

  set xright [expr {$x - 0.45}]
  qd_tap_strip n $xleft $xright [lindex $qd_taps(n) 0]
  qd_tap_strip p $xleft $xright [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xleft - 0.6}] [expr {$yprow - 1.6}] [expr {$xright + 0.6}] [expr {$yprow + 0.8}]
  set ytop $y
  foreach net {gr0 gr1 gr2 gr3 gr4 gr5 vss vbs} {
    lappend spinechannels($net) logic_nstrip
  }

  # sink switch gates down to the switch row, right of the arrays
  set x [expr {$xcascodes + 0.6}]
  foreach net {gso0 gsd0 gso1 gsd1 gso2 gsd2 gso3 gsd3 gso4 gsd4} {
    qd_span $x $net {logic_nstrip sink_steer_gate}
    set x [expr {$x + 0.6}]
  }
  set xcascodes $x
  foreach net {vdd vbs} {
    lappend spinechannels($net) logic_pstrip
  }

  # enable and window decode, right of the arrays
  # Its outside nets leave through the columns on its right, down to the bias channels or up to
  # the source gates, the logic and the en, win and q5 pins.
  set y [qd_channel window_nstrip $ydeck {
    - vss enb pos_win neg_winb neg_win gpox gpdx pwx1 pwx2 nwx1 nwx2 q5b winb pos_winb
  }]
  set ynrow [expr {$y + 1.35}]
  set y [qd_channel window_ngate [expr {$ynrow + 0.65}] {en win q5 q5b pos_winb neg_winb neg_win}]
  set y [qd_channel window_pstrip $y {vdd enb winb q5b pos_winb pos_win neg_winb neg_win gpox gpdx}]
  set yprow [expr {$y + 1.5}]
  set y [qd_channel window_pgate [expr {$yprow + 0.78}] {en win q5 q5b pos_winb neg_winb neg_win}]
  set qd_taps(n) [list [expr {$ynrow - 1.05}] vss]
  set qd_taps(p) [list [expr {$yprow - 1.2}] vdd]
  set window {window_nstrip window_ngate window_pstrip window_pgate}
  # The block starts clear of the source joins, and its columns, 19.85 right of its first device,
  # start clear of the logic.
  set x [expr {max($xcells + 6.9, $xcascodes + 1.0, $xright + 1.0 - 19.85)}]
  set xwindow [expr {$x - 0.8}]
  foreach {name gate out} {xsg q5 q5b xen en enb xwin win winb} {
    qd_fet n ${name}_n $x $ynrow 0.42 0.15 1 $gate [list $out vss] window_ngate window_nstrip
    qd_fet p ${name}_p $x $yprow 0.84 0.15 1 $gate [list $out vdd] window_pgate window_pstrip
    set x [expr {$x + 1.4}]
  }
  set x [expr {$x - 0.45}]
  qd_span $x q5b $window
  set x [expr {$x + 0.6}]
  qd_span $x winb {window_nstrip window_pstrip}
  set x [expr {$x + 0.95}]
  foreach {side sign gate jump} {pw q5b pos_winb pos_winb nw q5 neg_winb neg_win} {
    set first [string index $side 0]wx1
    set second [string index $side 0]wx2
    qd_fet n x${side}_n0 $x $ynrow 0.63 0.15 1 $sign [list $gate $first] window_ngate window_nstrip
    qd_fet p x${side}_p0 $x $yprow 0.42 0.15 1 $sign [list $gate vdd] window_pgate window_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n x${side}_n1 $x $ynrow 0.63 0.15 1 en [list $first $second] window_ngate window_nstrip
    qd_fet p x${side}_p1 $x $yprow 0.42 0.15 1 en [list $gate vdd] window_pgate window_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n x${side}_n2 $x $ynrow 0.63 0.15 1 win [list $second vss] window_ngate window_nstrip
    qd_fet p x${side}_p2 $x $yprow 0.42 0.15 1 win [list $gate vdd] window_pgate window_pstrip
    set x [expr {$x + 1.4}]
    set out [string range $gate 0 end-1]
    qd_fet n x${side}i_n $x $ynrow 0.42 0.15 1 $gate [list $out vss] window_ngate window_nstrip
    qd_fet p x${side}i_p $x $yprow 0.84 0.15 1 $gate [list $out vdd] window_pgate window_pstrip
    set x [expr {$x + 0.95}]
    qd_span $x $jump $window
    set x [expr {$x + 0.95}]
  }
  foreach {name gate} {gpox neg_win gpdx neg_winb} {
    qd_fet n x${name}_s $x $ynrow 0.42 0.15 1 $gate [list $name vss] window_ngate window_nstrip
    qd_fet p x${name}_p $x $yprow 0.84 0.15 1 $gate [list $name vdd] window_pgate window_pstrip
    set x [expr {$x + 1.4}]
  }
  set xend [expr {$x - 0.8}]
  qd_tap_strip n $xwindow $xend [lindex $qd_taps(n) 0]
  qd_tap_strip p $xwindow $xend [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xwindow - 0.6}] [expr {$yprow - 1.6}] [expr {$xend + 0.6}] [expr {$yprow + 0.8}]

  # window columns
  # The en and enb columns land on the gate joins of the prescale row's last switches, which sit
  # under them, so they start one step further right.
  set x [expr {$x + 0.15}]
  foreach {net channels} {
    en {window_ngate window_pgate reference_gate prescale_gate}
    vss {window_nstrip reference_strip}
    enb {window_nstrip window_pstrip reference_gate prescale_gate}
    win {window_ngate window_pgate}
    vdd {window_pstrip reference_strip}
    gpox {window_nstrip window_pstrip source_steer_gate}
    gpdx {window_nstrip window_pstrip source_steer_gate}
    pos_win {window_nstrip window_pstrip logic_ngate logic_pgate}
    neg_winb {window_nstrip window_pstrip window_ngate window_pgate logic_ngate logic_pgate}
    q5 {window_ngate window_pgate}
  } {
    qd_span $x $net $channels
    if {$net in {q5 en win}} {lappend qd_pins [list $net $x window_pgate]}
    set x [expr {$x + 0.6}]
  }
  set xmax [expr {max($xmax, $x)}]

  # frame, spines and pins
  set qd_height [expr {$ytop + 2.0}]
  set width [expr {$xmax + 2.5}]
  set qd_ypin [expr {$qd_height - 1.2}]

  # mim capacitors
  set ycode [lindex $bands 0]
  qd_mim xcmid 30 19.13 15.5 mid [lindex $bands 2] {} 0.65
  qd_mim xccn 10 44.2 5.5 vcn [expr {$ycode + 0.55}] {} 0.65
  qd_mim xccp 10 59.3 5.5 vcp [expr {$ycode - 0.5}] {} 2.0
  lassign [lrange $bands 3 6] ysink0 ysink1 ysource0 ysource1
  qd_mim xcgn 20 14.13 [expr {($ysink0 + $ysink1) / 2.0}] vgn $ysink0 vss $ysink1
  qd_mim xcgp 20 14.13 [expr {($ysource0 + $ysource1) / 2.0}] vgp $ysource1 vdd $ysource0

  foreach net $spines {
    if {![info exists spinechannels($net)]} continue
    set x $qd_spinex($net)
    set ylow {}
    set yhigh {}
    if {$net eq "vss"} {set ylow 0.5; qd_via $x 0.5}
    if {$net eq "vdd"} {set ylow 2.0; qd_via $x 2.0}
    if {[info exists qd_spinelevels($net)]} {
      set ylow [tcl::mathfunc::min {*}$qd_spinelevels($net) {*}$ylow]
    }
    if {$net in $ports} {set yhigh $qd_ypin; qd_pin $net $x}
    qd_span $x $net $spinechannels($net) $ylow $yhigh [expr {$net eq "out" ? 0.07 : 0.185}]
  }
  foreach entry $qd_pins {
    lassign $entry net x channel
    qd_rect metal1 [expr {$x - 0.185}] $qd_track($channel,$net) [expr {$x + 0.185}] [expr {$qd_ypin + 0.215}]
    qd_pin $net $x
  }
  qd_tracks
  qd_rect metal2 0 0 $width 1.0
  qd_rect metal2 0 1.5 $width 2.5
  pin vss metal2 0 0 [format %.3f $width] 1.0
  pin vdd metal2 0 1.5 [format %.3f $width] 2.5
}}


# assembly

# where a part's pin lies: x of its centre and its top, in the part's own um
proc pinat {cell net} {
  load $cell
  box 0 0 0 0
  findlabel $net
  set b [box values]
  if {$b eq {0 0 0 0}} { error "$cell has no pin $net" }
  return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {[lindex $b 3] / 200.0}]]
}

proc size {cell} {
  load $cell
  select top cell
  set b [box values]
  select clear
  return [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# parts side by side, detector beside the pump; the short retimer and detector sit under the
# channel, so that their pins and the detector-to-pump wires stay short, with straps to the rails
set parts {pfd_retimer pfd_detector cp qdac}
set raised {pfd_retimer pfd_detector}
set gap 2.0
set x 0.0
set top 0.0
foreach cell $parts {
  lassign [size $cell] width height
  dict set origin $cell $x
  dict set extent $cell [list $width $height]
  set x [expr {$x + $width + $gap}]
  set top [expr {max($top, $height)}]
}
set width [expr {$x - $gap}]
foreach cell $parts {
  lassign [dict get $extent $cell] w h
  dict set lift $cell [expr {[lsearch $raised $cell] >= 0 ? $top - $h : 0.0}]
}

# routing channel above the parts: one metal3 track a net, metal2 stubs from the pins
# track: the nets that join parts, lowest first; ports also run up to the top edge
# a free track (-) keeps complementary lines and the bias line off their neighbours, and the
# window and the enable, which run the width of the pump and dac, lie at opposite sides
set tracks {
  win - fbb - fbd up - upb dn - dnb - ib - out - i0 i1 i2 i3 i4 i5 - en
}
set pitch 0.8
set base [expr {$top + 1.5}]
set edge [expr {$base + [llength $tracks] * $pitch + 1.5}]

# every part's pins, by net
foreach cell $parts {
  foreach net {ref div clk fb fbb fbd win up upb dn dnb en ib out i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5} {
    if {[catch {pinat $cell $net} at]} continue
    lassign $at px py
    dict lappend joins $net [list $cell [expr {[dict get $origin $cell] + $px}] [expr {[dict get $lift $cell] + $py}]]
  }
}

proc via2at {x y} {
  rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# metal3 straps from a raised part's rails down to the block's, vss and vdd in turn, 2 um wide
proc strap {x y1 y2} {
  rect metal3 [expr {$x - 1.0}] [expr {$y2 - 0.5}] [expr {$x + 1.0}] [expr {$y1 + 0.5}]
  foreach y [list $y1 $y2] {
    foreach dx {-0.5 0.5} {
      via2at [expr {$x + $dx}] $y
    }
  }
}

# the block from the parts named, on the same places; a net that joins a part left out keeps its
# whole track and becomes a port there
proc assemble {name drawn ports} {
  global origin lift extent raised joins tracks pitch base edge width
  load $name -force
  foreach cell $drawn {
    place $cell x$cell [dict get $origin $cell] [dict get $lift $cell]
  }

  # rails along the whole block
  rect metal2 0.0 0.0 $width 1.0
  rect metal2 0.0 1.5 $width 2.5
  foreach cell $raised {
    if {[lsearch $drawn $cell] < 0} continue
    set x0 [dict get $origin $cell]
    set y0 [dict get $lift $cell]
    set w [lindex [dict get $extent $cell] 0]
    set step [expr {min(20.0, ($w - 6.0) / 2)}]
    for {set x [expr {$x0 + 2.0}]} {$x < $x0 + $w - 3.0} {set x [expr {$x + $step}]} {
      strap $x [expr {$y0 + 0.5}] 0.5
      strap [expr {$x + 2.5}] [expr {$y0 + 2.0}] 2.0
    }
  }

  foreach net [dict keys $joins] {
    set pins [dict get $joins $net]
    set k [lsearch $tracks $net]
    set ty [expr {$base + $k * $pitch}]
    set first 1
    set labelled 0
    foreach p $pins {
      lassign $p cell px py
      if {[lsearch $drawn $cell] < 0} {
        if {$k >= 0 && [lsearch $ports $net] >= 0 && !$labelled} {
          pin $net metal3 [expr {$px - 0.15}] [expr {$ty - 0.15}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
          set labelled 1
        }
        continue
      }
      set reach [expr {$k >= 0 ? $ty + 0.2 : $edge}]
      if {$first && !$labelled && [lsearch $ports $net] >= 0} {
        set reach $edge
        pin $net metal2 [expr {$px - 0.15}] [expr {$edge - 0.6}] [expr {$px + 0.15}] $edge
        set labelled 1
      }
      set first 0
      rect metal2 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] $reach
      if {$k >= 0} { via2at $px $ty }
    }
    if {$k >= 0 && !$first} {
      set xs [lmap p $pins {lindex $p 1}]
      set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
      set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.5, $left + 1.0)}]
      rect metal3 $left [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
    }
  }

  # supply ports on the rails at the left end
  pin vss metal2 0.0 0.0 1.0 1.0
  pin vdd metal2 0.0 1.5 1.0 2.5
  select top cell
  gds write $name.gds
}

assemble pfdcp $parts {ref div clk fb en i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out}

# the block less its retiming flop, for the loop's settling run, whose stand-ins drive fbb, fbd and win
assemble pfdcp_core {pfd_detector cp qdac} {ref fbb fbd win en i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out}
quit -noprompt
