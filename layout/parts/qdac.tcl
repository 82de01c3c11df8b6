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
    out - vss mid vbn vbpq vcn vgn vgp vcp vbp vbs ib vdd -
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
  set y [qd_channel reference_strip $y {vss vdd {xgn xgpn xcp xgp pre} vgn vgp mid vbn ib vcn vbs vbp vbpq vcp}]
  set ynrow [expr {$y + 1.35}]
  set yprow [expr {$y + 3.1}]
  lappend bands [expr {$yprow - 0.35}]
  set y [qd_channel reference_gate [expr {$yprow + 2.36}] {vgn mid ib vbp vcp vgp shield enb en shield}]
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
    p xmqd 4 2 5 ib [qd_alternate vdd ib 5] p xmpre 4 2 1 vbp {vdd pre} \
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
  set y [qd_channel sink_steer_strip $y {vss vbn - - - - - - - - - out}]
  set ysteer [expr {$y + 1.25}]
  set ybar [expr {$ysteer - 0.7}]
  lappend bands [expr {$ysteer - 0.2}]
  set y [qd_channel sink_steer_gate [expr {$ysteer + 0.6}] {
    mid gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 shield vgn vcn
  }]
  set y [qd_channel sink_strip $y {vss ys0 ys1 ys2 ys3 ys4 ysx nq}]
  set yunit [expr {$y + 1.6}]
  lappend bands [expr {$yunit - 0.35}]
  set y [qd_channel sink_gate [expr {$yunit + 0.85}] {vbn}]
  set qd_taps(n) [list [expr {$yunit - 1.235}] vss]
  set x [expr {$xleft + 1.4}]
  set i 0
  # Every other cell is mirrored, so that out strips pair at one cell edge and mid strips at the
  # other. The steering pair joins its unit's track through the middle of the cell, above the row.
  foreach bit [qd_plan [concat $pattern {{q x}}]] {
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
        qd_fet n xmnq $x $yunit 1 2 1 vbn {vss nq} sink_gate sink_strip
        qd_rise $x $ybar sink_strip nq
        qd_fet n xmnqc $xdump $ysteer 0.42 0.25 1 vcn [qd_sides $side local vbn] $steergate $steerstrip
        qd_bar $ybar $inner
      }
      default {
        qd_fet n xs${bit}_$i $x $yunit 1 2 1 vbn [list vss ys$bit] sink_gate sink_strip
        qd_rise $x $ybar sink_strip ys$bit
        qd_fet n xs${bit}o_$i $xout $ysteer 0.42 0.25 1 gso$bit [qd_sides [expr {-$side}] local out] $steergate $steerstrip
        qd_fet n xs${bit}d_$i $xdump $ysteer 0.42 0.25 1 gsd$bit [qd_sides $side local local] $steergate $steerstrip
        qd_rise $xedge $ybar $steergate mid
        qd_bar $ybar [list {*}$inner [expr {$x - 0.48 * $side}]]
        qd_bar $ybar [list [expr {$x + 1.02 * $side}] $xedge]
      }
    }
    set x [expr {$x + 3.0}]
    incr i
  }
  set xcells [expr {$x - 3.0 + 1.3}]
  qd_tap_strip n $xleft $xcells [expr {$ysteer - 0.95}]
  qd_tie [expr {$xleft + 1.4}] [expr {$ysteer - 0.95}] sink_steer_strip vss
  set x [expr {$xcells + 0.5}]
  qd_tap_strip n $xleft $xcells [lindex $qd_taps(n) 0]
  set xmax [expr {max($xmax, $x)}]
  foreach net {gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 vgn vcn} {
    lappend spinechannels($net) sink_steer_gate
  }
  foreach {net channels} {
    out sink_steer_strip mid sink_steer_gate vbn {sink_steer_strip sink_gate} vss {sink_steer_strip sink_strip}
  } {
    lappend spinechannels($net) {*}$channels
  }

  # source cells
  set steergate source_steer_gate
  set steerstrip source_steer_strip
  # Their steering row sits above the units, so that the logic above reaches its gate channel.
  set y [qd_channel source_strip $y {vdd yp0 yp1 yp2 yp3 yp4 ypx ypy pq pc}]
  set yunit [expr {$y + 3.1}]
  lappend bands [expr {$yunit - 0.35}]
  set y [qd_channel source_gate [expr {$yunit + 2.36}] {vbpq}]
  set y [qd_channel source_steer_strip $y {vdd vbpq vbn ypx ypy pq pc yp0 yp1 yp2 yp3 yp4 - out}]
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
  foreach bit [qd_plan [concat $pattern {{y y} {q c} {y x}}]] {
    set side [expr {$i % 2 ? -1 : 1}]
    set xout [expr {$x - 0.75 * $side}]
    set xdump [expr {$x + 0.75 * $side}]
    set xedge [expr {$x + 1.5 * $side}]
    if {$bit in {x y} || [string is integer $bit]} {
      qd_rise $xedge $ybar $steergate mid
      qd_bar $ybar [list [expr {$x + 1.02 * $side}] $xedge]
    }
    switch $bit {
      d {
        qd_fet p xpdummy$i $x $yunit 4 2 1 vdd {vdd vdd} source_gate source_strip 1
      }
      x {
        qd_fet p xpx $x $yunit 4 2 1 vbpq {vdd ypx} source_gate source_strip
        qd_fet p xpxo $xout $ysteer 0.42 0.25 1 gpox [qd_sides [expr {-$side}] ypx out] $steergate $steerstrip
        qd_fet p xpxd $xdump $ysteer 0.42 0.25 1 gpdx [qd_sides $side ypx local] $steergate $steerstrip
      }
      y {
        qd_fet p xpy_$i $x $yunit 4 2 1 vbpq {vdd ypy} source_gate source_strip
        qd_fet p xpyd_$i $xdump $ysteer 0.42 0.25 1 vgp [qd_sides $side ypy local] $steergate $steerstrip
      }
      q {
        qd_fet p xmpq $x $yunit 4 2 1 vbpq {vdd pq} source_gate source_strip
        qd_fet p xmpqc $xdump $ysteer 0.42 0.25 1 vcp [qd_sides $side vbpq pq] $steergate $steerstrip
      }
      c {
        qd_fet p xmpc $x $yunit 4 2 1 vbpq {vdd pc} source_gate source_strip
        qd_fet p xmpcc $xdump $ysteer 0.42 0.25 1 vcp [qd_sides $side vbn pc] $steergate $steerstrip
      }
      default {
        qd_fet p xp${bit}_$i $x $yunit 4 2 1 vbpq [list vdd yp$bit] source_gate source_strip
        qd_fet p xp${bit}o_$i $xout $ysteer 0.42 0.25 1 gpo$bit [qd_sides [expr {-$side}] yp$bit out] $steergate $steerstrip
        qd_fet p xp${bit}d_$i $xdump $ysteer 0.42 0.25 1 gpd$bit [qd_sides $side yp$bit local] $steergate $steerstrip
      }
    }
    set x [expr {$x + 3.0}]
    incr i
  }
  set xcells [expr {$x - 3.0 + 1.3}]
  qd_tap_strip p $xleft $xcells [expr {$ysteer - 0.97}]
  qd_tie [expr {$xleft + 1.4}] [expr {$ysteer - 0.97}] source_steer_strip vdd
  set x [expr {$xcells + 0.5}]
  foreach net {yp0 yp1 yp2 yp3 yp4 ypx ypy pq pc} {
    qd_span $x $net {source_steer_strip source_strip}
    set x [expr {$x + 0.6}]
  }
  qd_tap_strip p $xleft $xcells [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xleft - 0.8}] [expr {$yunit - 3.2}] [expr {$xcells + 0.8}] [expr {$ysteer + 0.65}]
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
    gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 gr0 gr1 gr2 gr3 gr4 vss vgn vgp shield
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
    vdd {gpo0 gpo1 gpo2 gpo3 gpo4} {gpd0 gpd1 gpd2 gpd3 gpd4}
    {so0b so1b so2b so3b so4b c0b c1b c2b c3b c4b c5b} {so0 so1 so2 so3 so4 gr0 gr1 gr2 gr3 gr4 gr5}
    {po0x po1x po2x po3x po4x vbs} {po0 po1 po2 po3 po4} {po0b po1b po2b po3b po4b}
  }]
  set yprow [expr {$y + 1.5}]
  lappend bands [expr {$yprow - 0.35}]
  set y [qd_channel logic_pgate [expr {$yprow + 0.78}] {
    pos_win neg_winb {so0b so1b so2b so3b so4b c0b c1b c2b c3b c4b c5b}
    {po0 po1 po2 po3 po4} {po0b po1b po2b po3b po4b} {q0 q1 q2 q3 q4 i0 i1 i2 i3 i4 i5}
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
    qd_span $x so$k {logic_nstrip logic_ngate logic_pstrip}
    set x [expr {$x + 0.95}]
    qd_fet n xgso${k}_n $x $ynrow 0.42 0.15 1 so${k}b [list gso$k vss] logic_ngate logic_nstrip
    set x [expr {$x + 1.4}]
    qd_fet nl xgso${k}_s $x $ynrow 0.42 0.15 1 so$k [list gso$k vgn] logic_ngate logic_nstrip
    qd_span [expr {$x + 0.7}] q$k {logic_ngate logic_pgate}
    lappend qd_pins [list q$k [expr {$x + 0.7}] logic_pgate]
    set x [expr {$x + 1.4}]
    qd_fet nl xgsd${k}_s $x $ynrow 0.42 0.15 1 so${k}b [list gsd$k vgn] logic_ngate logic_nstrip
    set x [expr {$x + 1.4}]
    qd_fet n xgsd${k}_n $x $ynrow 0.42 0.15 1 so$k [list gsd$k vss] logic_ngate logic_nstrip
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
    qd_fet n xgpo${k}_s $x $ynrow 0.42 0.15 1 po$k [list gpo$k vgp] logic_ngate logic_nstrip
    qd_fet p xgpo${k}_p $x $yprow 0.42 0.15 1 po$k [list gpo$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
    qd_fet n xgpd${k}_s $x $ynrow 0.42 0.15 1 po${k}b [list gpd$k vgp] logic_ngate logic_nstrip
    qd_fet p xgpd${k}_p $x $yprow 0.42 0.15 1 po${k}b [list gpd$k vdd] logic_pgate logic_pstrip
    set x [expr {$x + 1.4}]
  }
  set x [expr {$x - 0.45}]

  set xright [expr {$x - 0.45}]
  qd_tap_strip n $xleft $xright [lindex $qd_taps(n) 0]
  qd_tap_strip p $xleft $xright [lindex $qd_taps(p) 0]
  qd_rect nwell [expr {$xleft - 0.6}] [expr {$yprow - 1.6}] [expr {$xright + 0.6}] [expr {$yprow + 0.8}]
  set ytop $y
  foreach net {gso0 gso1 gso2 gso3 gso4 gsd0 gsd1 gsd2 gsd3 gsd4 gr0 gr1 gr2 gr3 gr4 gr5 vss vgn vgp vbs} {
    lappend spinechannels($net) logic_nstrip
  }
  foreach net {vdd vbs} {
    lappend spinechannels($net) logic_pstrip
  }

  # enable and window decode, right of the arrays
  # Its outside nets leave through the columns on its right, down to the bias channels or up to
  # the source gates, the logic and the en, win and q5 pins.
  set y [qd_channel window_nstrip $ydeck {
    vgp vss enb pos_win neg_winb neg_win gpox gpdx pwx1 pwx2 nwx1 nwx2 q5b winb pos_winb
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
  set x [expr {max($xcells + 6.9, $xright + 1.0 - 19.85)}]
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
    qd_fet n x${name}_s $x $ynrow 0.42 0.15 1 $gate [list $name vgp] window_ngate window_nstrip
    qd_fet p x${name}_p $x $yprow 0.42 0.15 1 $gate [list $name vdd] window_pgate window_pstrip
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
    vgp {window_nstrip reference_gate}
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
