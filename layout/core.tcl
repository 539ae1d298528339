# High-voltage core layout
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

# Snap to the 5 nm grid
proc s {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc setbox {x1 y1 x2 y2} {
  box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
}

proc rect {layer x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  paint $layer
}

# Via stacks, centred or spread over a rectangle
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

# Place a kit device centred at x y and record its terminals.
# Strip i sits at strip($name,i); gate pads run along the top (gy) and bottom.
proc mos {name type x y w l nf args} {
  global dev
  set params [magic::gencell_defaults $type sky130 [concat [list w $w l $l nf $nf guard 0] $args]]
  set params [sky130::${type}_check $params]
  set cell [magic::gencell_makecell sky130::$type {*}$params]
  setbox $x $y $x $y
  getcell $cell child 0 0
  identify $name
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
  set dev($name,top) [expr {$y + $w / 2.0}]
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

# Drop via1 on every other strip (first = 0 or 1) between y1 and y2
proc tap_strips {name first y1 y2} {
  global dev
  for {set i $first} {$i <= $dev($name,nf)} {incr i 2} {
    set sx [strip $name $i]
    via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
  }
}

# Join the top gate pads in metal1, from x1 to x2 at least
proc gate_bar {name {x1 ""} {x2 ""}} {
  global dev
  set a $dev($name,gx1)
  set b $dev($name,gx2)
  if {$x1 ne "" && $x1 < $a} { set a $x1 }
  if {$x2 ne "" && $x2 > $b} { set b $x2 }
  rect metal1 $a $dev($name,gy1) $b $dev($name,gy2)
}

# Tap ring on the centre lines x1 y1 x2 y2, with metal1 over its local interconnect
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
  set h 0.085
  mcon [expr {$x1 - $h}] [expr {$y1 + 0.3}] [expr {$x1 + $h}] [expr {$y2 - 0.3}] vert
  mcon [expr {$x2 - $h}] [expr {$y1 + 0.3}] [expr {$x2 + $h}] [expr {$y2 - 0.3}] vert
  mcon [expr {$x1 + 0.3}] [expr {$y1 - $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}]
  mcon [expr {$x1 + 0.3}] [expr {$y2 - $h}] [expr {$x2 - 0.3}] [expr {$y2 + $h}]
  set d 0.3
  set diff [expr {$kind eq "psub" ? "mvpsd" : "mvnsd"}]
  if {$kind ne "psub"} { set d 0.085 }
  rect $diff [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y1 + $d}]
  rect $diff [expr {$x1 - $d}] [expr {$y2 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
  rect $diff [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x1 + $d}] [expr {$y2 + $d}]
  rect $diff [expr {$x2 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
  set m 0.115
  rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $m}]
  rect metal1 [expr {$x1 - $m}] [expr {$y2 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
  rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $m}] [expr {$y2 + $m}]
  rect metal1 [expr {$x2 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

# Horizontal metal3 tracks; a terminal drops to its track in metal2
proc track {net y x1 x2} {
  global tracky
  set tracky($net) $y
  rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc to_track {net x y} {
  global tracky
  set ty $tracky($net)
  if {$ty < $y} { rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.13}] } \
  else { rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.19}] }
  via2 $x $ty
}

# Strip i of a device down to its net
proc sd {name i net {y ""}} {
  global dev
  set x [strip $name $i]
  if {$y eq ""} { set y $dev($name,y) }
  via1 $x $y
  to_track $net $x $y
}

# Gate of a one-finger device up to its net
proc gate {name net} {
  global dev
  set x $dev($name,x)
  set top [expr {$dev($name,gy2) + 0.43}]
  rect metal1 [expr {$x - 0.115}] $dev($name,gy1) [expr {$x + 0.115}] $top
  via1 $x [expr {$top - 0.13}]
  to_track $net $x [expr {$top - 0.13}]
}

# A metal1 point (ring side) to a track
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

# ---- ostack ------------------------------------------------------------------
start ostack

# M4 and M3 side by side, ten fingers of 10 um
mos XM4 $nmos 0 0 10 0.5 5
mos XM3 $nmos 7 0 10 0.5 5

# OUT on M4's even strips, upper half
tap_strips XM4 0 0.6 4.4
rect metal2 -5.5 0.5 1.4 4.5

# MID: M4's odd strips low, M3's even strips high, and the clamp
tap_strips XM4 1 -4.4 -0.6
tap_strips XM3 0 0.6 4.4
rect metal2 -2.3 -4.5 2.3 -0.5
rect metal2 1.8 -4.5 4.2 7.7
rect metal2 4.0 0.5 9.3 4.5

# VSS on M3's odd strips, low, down to the guard
tap_strips XM3 1 -4.4 -0.6
rect metal2 4.6 -7.0 9.3 -0.5
via1 4.8 -7.13 9.1 -6.87

# Vgs clamp: drain and gate on MID, source on G4
mos XMK $nmos 3.0 7.5 1 0.5 1 botc 0
set left [strip XMK 0]
set right [strip XMK 1]
rect metal1 $dev(XMK,gx1) $dev(XMK,gy1) [expr {$right + 0.115}] $dev(XMK,gy2)
rect metal1 [expr {$right - 0.115}] $dev(XMK,bot) [expr {$right + 0.115}] $dev(XMK,gy2)
via1 $right 7.5

# Gates, G4 also to the clamp's source
gate_bar XM4 "" [expr {$left + 0.115}]
rect metal1 [expr {$left - 0.115}] $dev(XM4,gy1) [expr {$left + 0.115}] $dev(XMK,bot)
gate_bar XM3
via1 -1.5 [expr {($dev(XM4,gy1) + $dev(XM4,gy2)) / 2}]
via1 8.5 [expr {($dev(XM3,gy1) + $dev(XM3,gy2)) / 2}]

# Substrate guard to VSS
ring psub -4.0 -7.0 11.0 11.0

# Ports
pin OUT metal2 -5.5 0.5 -4.5 4.5
pin G4 metal2 -1.65 5.1 -1.35 12.0
pin G3 metal2 8.35 5.1 8.65 12.0
pin VSS metal1 -4.115 -3.0 -3.885 3.0
pin VDD metal2 0.0 11.5 1.0 12.0
finish ostack

# ---- fls ---------------------------------------------------------------------
start fls

# Tracks: drains and sources below, gates above
set x1 -1.5
set x2 48.5
set k 0
foreach net {CT CB GPB GPBB NS1 NS2 VSS} { track $net [expr {-8.0 - 0.9 * $k}] $x1 $x2; incr k }
set k 0
foreach net {GPBB_G GPB_G CB_G VDD SETON SETOFF} { track $net [expr {8.0 + 0.9 * $k}] $x1 $x2; incr k }

# Latch PMOS in an n-well at CT
mos XMLP1 $pmos 2.0 0 4 0.5 1
mos XMLP2 $pmos 5.0 0 1 1 1
ring nwell 0.0 -3.5 7.5 3.5
sd XMLP1 0 GPB
sd XMLP1 1 CT
gate XMLP1 GPBB_G
sd XMLP2 0 GPBB
sd XMLP2 1 CT
gate XMLP2 GPB_G
tie CT 6.8 -3.5

# Latch NMOS and clamps in the p-well at CB, inside a deep n-well at CT
ring dnwell 13.0 -6.2 31.0 6.2
rect pwell 14.5 -4.7 29.5 4.7
ring psub 15.0 -4.2 29.0 4.2
mos XMLN1 $nmos 17.5 0 2 0.5 1
mos XMLN2 $nmos 20.5 0 2 0.5 1
mos XMK1 $nmos 23.5 0 1 0.5 1
mos XMK2 $nmos 26.5 0 1 0.5 1
sd XMLN1 0 GPB
sd XMLN1 1 CB
gate XMLN1 GPBB_G
sd XMLN2 0 GPBB
sd XMLN2 1 CB
gate XMLN2 GPB_G
sd XMK1 0 CB
sd XMK1 1 GPB
gate XMK1 CB_G
sd XMK2 0 CB
sd XMK2 1 GPBB
gate XMK2 CB_G
tie CT 14.0 -6.23
tie CB 28.0 -4.2

# Join the gate tracks to their nets between the wells
foreach {net gnet x} {GPB GPB_G 9.0 GPBB GPBB_G 10.0 CB CB_G 11.0} {
  set y1 $tracky($net)
  set y2 $tracky($gnet)
  rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.19}] [expr {$x + 0.13}] [expr {$y2 + 0.19}]
  via2 $x $y1
  via2 $x $y2
}

# Cascoded set and reset in the substrate
mos XMC1 $nmos 37.0 0 4 0.5 1
mos XMS1 $nmos 40.0 0 2 1 1
mos XMC2 $nmos 43.0 0 4 0.5 1
mos XMS2 $nmos 46.0 0 4 0.5 1
sd XMC1 0 GPB
sd XMC1 1 NS1
gate XMC1 VDD
sd XMS1 0 NS1
sd XMS1 1 VSS
gate XMS1 SETON
sd XMC2 0 GPBB
sd XMC2 1 NS2
gate XMC2 VDD
sd XMS2 0 NS2
sd XMS2 1 VSS
gate XMS2 SETOFF

# Guard round the whole, to VSS
ring psub -3.0 -14.8 50.0 14.0
tie VSS 48.0 -14.8

# Ports
foreach {net x} {CT -1.0 CB -0.6 GPB -0.2 GPBB 0.2 VSS -1.0 VDD -1.0 SETON -1.0 SETOFF -1.0} {
  set y $tracky($net)
  pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
finish fls

quit -noprompt
