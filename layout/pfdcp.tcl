set here [file dirname [file normalize [info script]]]
source $here/prelude.tcl
foreach part {pfd_retimer pfd_detector cp qdac} {
  source $here/parts/$part.tcl
}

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
