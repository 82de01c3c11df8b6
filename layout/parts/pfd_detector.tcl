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
