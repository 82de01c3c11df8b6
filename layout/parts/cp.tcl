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
# up crosses the nmos code row inside the ring, guo and gud the pmos one
cp_spine inner up 6.95
cp_spine inner guo 8.35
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
  xuo_n  nfet 0.84 0.15  0.5 b  guo up vgp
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
set c_mid {gdo/gdd/vgp vss c0/c1/c2/c3/c4/c5 i0/vgn i1/vss:e i2 i3/gud i4/vss:g i5/guo
  en vcn/upb vcp c0b/c1b/c2b/c3b/c4b/c5b/up vdd}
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
  xuo_p  0.84 0.15 0.5 vdd up guo
  xmuo   4    0.25 1.9 yp guo out
  xmud   4    0.25 3.1 yp gud vss
  xud_p  0.84 0.15 4.5 gud upb vdd
  xmpcc  0.625 0.25 5.9 pc vcp vbn
}
set devices {}
foreach {name w l x left gate right} $steer_p {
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
set c_paux {c0b/c1b/c2b/c3b/c4b/c5b/guo/gud yp - vdd pc vbn out su0 su1 su2 su3/vss su4 su5}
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
cp_reach inner cm up
cp_shield cm vss:g 9.6
# the track under vgn takes its vss from the source of xdd_n, run on down
set tie [lindex $cp_dev(xdd_n) 0]
cp_rect metal1 [expr {$tie - 0.115}] [cp_y cm vss:e] [expr {$tie + 0.115}] [cp_y cm vss] vss
cp_tap cm vss:e $tie
cp_widen cp_span cm,vss:e 8.4
foreach net {guo gud} {
  cp_reach inner cm $net
  cp_reach inner cp $net
}
# join the guo riser to the drain beside it
set drain [lindex $cp_dev(xuo_p) 1]
set track [cp_y cp guo]
cp_rect metal1 [expr {$drain - 0.16}] [expr {$track - 0.16}] [expr {$cp_column(inner,guo) + 0.16}] [expr {$track + 0.16}] guo
cp_rect metal2 [expr {$drain - 0.16}] [expr {$track - 0.16}] [expr {$cp_column(inner,guo) + 0.16}] [expr {$track + 0.16}] guo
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
