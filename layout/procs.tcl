# Layout procedures

# Snap to the 5 nm grid
proc s {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc setbox {x1 y1 x2 y2} {
  box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
}

proc rect {layer x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  paint $layer
}

# Draw a via, centred or spread over a rectangle
proc via1 {x1 y1 {x2 ""} {y2 ""}} {
  if {$x2 eq ""} { set x2 [expr {$x1 + 0.13}]; set y2 [expr {$y1 + 0.13}]; set x1 [expr {$x1 - 0.13}]; set y1 [expr {$y1 - 0.13}] }
  setbox $x1 $y1 $x2 $y2
  sky130::via1_draw
}

proc via2 {x1 y1 {x2 ""} {y2 ""}} {
  if {$x2 eq ""} { set x2 [expr {$x1 + 0.14}]; set y2 [expr {$y1 + 0.14}]; set x1 [expr {$x1 - 0.14}]; set y1 [expr {$y1 - 0.14}] }
  setbox $x1 $y1 $x2 $y2
  sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  sky130::via3_draw
}

proc mcon {x1 y1 x2 y2 {dir default}} {
  setbox $x1 $y1 $x2 $y2
  sky130::mcon_draw $dir
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# Place a kit device at x y and record its strips and gate pads
proc device {name type x y args} {
  set orient 0
  if {[dict exists $args rotate]} { set orient [dict get $args rotate]; dict unset args rotate }
  set params [magic::gencell_defaults $type sky130 $args]
  set params [sky130::${type}_check $params]
  set cell [magic::gencell_makecell sky130::$type {*}$params]
  setbox $x $y $x $y
  getcell $cell $orient child 0 0
  identify $name
  return $params
}

proc mos {name type x y w l nf args} {
  global dev
  set params [device $name $type $x $y {*}[concat [list w $w l $l nf $nf guard 0] $args]]
  # One row of gate contacts moves the diffusion off the origin
  set c [dict get $params topc][dict get $params botc]
  if {$c eq "10"} { set y [expr {$y - 0.155}] }
  if {$c eq "01"} { set y [expr {$y + 0.155}] }
  set pitch [expr {$l + 0.29}]
  set pad [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
  set dev($name,nf) $nf
  set dev($name,x) $x
  set dev($name,y) $y
  set dev($name,w) $w
  set dev($name,l) $l
  set dev($name,pitch) $pitch
  set dev($name,bot) [expr {$y - $w / 2.0}]
  set dev($name,gy1) [expr {$y + $w / 2.0 + $pad}]
  set dev($name,gy2) [expr {$y + $w / 2.0 + $pad + 0.23}]
  set dev($name,gx1) [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - $l / 2.0 + 0.02}]
  set dev($name,gx2) [expr {$x + $nf * $pitch / 2.0 - $pitch / 2.0 + $l / 2.0 - 0.02}]
}

proc strip {name i} {
  global dev
  return [expr {$dev($name,x) + ($i - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

# Drop via1 on every other strip
proc tap_strips {name first y1 y2} {
  global dev
  for {set i $first} {$i <= $dev($name,nf)} {incr i 2} {
    set sx [strip $name $i]
    via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
  }
}

# Join the top gate pads
proc gate_bar {name} {
  global dev
  rect metal1 $dev($name,gx1) $dev($name,gy1) $dev($name,gx2) $dev($name,gy2)
}

# Contact a ring's tap along its centre lines and cover it in metal1
proc ring_metal {x1 y1 x2 y2} {
  set h 0.085
  mcon [expr {$x1 - $h}] [expr {$y1 + 0.3}] [expr {$x1 + $h}] [expr {$y2 - 0.3}] vert
  mcon [expr {$x2 - $h}] [expr {$y1 + 0.3}] [expr {$x2 + $h}] [expr {$y2 - 0.3}] vert
  mcon [expr {$x1 + 0.3}] [expr {$y1 - $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}]
  mcon [expr {$x1 + 0.3}] [expr {$y2 - $h}] [expr {$x2 - 0.3}] [expr {$y2 + $h}]
  set m 0.115
  rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $m}]
  rect metal1 [expr {$x1 - $m}] [expr {$y2 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
  rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $m}] [expr {$y2 + $m}]
  rect metal1 [expr {$x2 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

# Draw a tap ring on centre lines, with metal1 over it
proc ring {kind x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  switch $kind {
    psub { sky130::mvsubconn_guard_draw }
    nwell { sky130::mvnwell_draw }
    dnwell {
      sky130::mvdeep_nwell_draw
      set x1 [expr {$x1 - 0.03}]; set y1 [expr {$y1 - 0.03}]
      set x2 [expr {$x2 + 0.03}]; set y2 [expr {$y2 + 0.03}]
    }
  }
  # Widen a p+ ring, else its thick-oxide marker is under the 0.6 um minimum width
  set d 0.3
  set diff [expr {$kind eq "psub" ? "mvpsd" : "mvnsd"}]
  if {$kind ne "psub"} { set d 0.085 }
  rect $diff [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y1 + $d}]
  rect $diff [expr {$x1 - $d}] [expr {$y2 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
  rect $diff [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x1 + $d}] [expr {$y2 + $d}]
  rect $diff [expr {$x2 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
  ring_metal $x1 $y1 $x2 $y2
}

# Draw a thin-oxide tap ring on centre lines, with metal1 over it
proc thin_ring {kind x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  if {$kind eq "psub"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
  ring_metal $x1 $y1 $x2 $y2
}

# Run a metal3 track, and drop terminals to it in metal2
proc track {net y x1 x2 {width 0.4}} {
  global tracky
  set tracky($net) $y
  rect metal3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Extend a metal2 bar onto a wide track
proc bar_to_track {x1 x2 y1 ty1 ty2} {
  rect metal2 $x1 [expr {min($y1, $ty1)}] $x2 [expr {max($y1, $ty2)}]
  via2 [expr {$x1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$x2 - 0.1}] [expr {$ty2 - 0.1}]
}

proc to_track {net x y} {
  global tracky
  set ty $tracky($net)
  if {$ty < $y} { rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.13}] } \
  else { rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.19}] }
  via2 $x $ty
}

# Take a strip down to its net
proc sd {name i net} {
  global dev
  set x [strip $name $i]
  set y $dev($name,y)
  via1 $x $y
  to_track $net $x $y
}

# Take a gate up to its net
proc gate {name net} {
  global dev
  set x $dev($name,x)
  set top [expr {$dev($name,gy2) + 0.43}]
  rect metal1 [expr {$x - 0.115}] $dev($name,gy1) [expr {$x + 0.115}] $top
  via1 $x [expr {$top - 0.13}]
  to_track $net $x [expr {$top - 0.13}]
}

# Tie a ring to its net
proc tie {net x y} {
  via1 $x $y
  to_track $net $x $y
}

proc start {cell} {
  cellname create $cell
  load $cell
  box 0 0 0 0
}

proc finish {cell} {
  global out
  select top cell
  gds write $out/$cell.gds
  puts "wrote $out/$cell.gds"
}
