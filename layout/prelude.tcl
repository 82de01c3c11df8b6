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

