# Comparator layout

set out build/layout
file mkdir $out
source [file join [file dirname [info script]] procs.tcl]

# ---- channel router ----------------------------------------------------------
# Every row has its gate contacts on top. Each strip drops in metal2 to a
# metal3 track in the channel below its row, and each gate rises to one in the
# channel above. Nets that reach several channels or a pin join in metal4.

set kinds(n) sky130_fd_pr__nfet_01v8
set kinds(p) sky130_fd_pr__pfet_01v8
set kinds(lvt) sky130_fd_pr__pfet_01v8_lvt
set kinds(nlvt) sky130_fd_pr__nfet_01v8_lvt
set polarity(n) n
set polarity(p) p
set polarity(lvt) p
set polarity(nlvt) n

# The well a kind of device sits in: n or p
proc polarity {kind} { return $::polarity($kind) }
set pitch3 0.65
set slots {}
set columns {}
set blocks {}
set spans {}

proc diff_width {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

# Lay a row's devices outward from the axis
proc row {name kind center left right {shift 0}} {
  global slots rowkind rowdevs dev
  if {[llength $slots] == 0} { lappend slots [list channel top] }
  lappend slots [list row $name]
  lappend slots [list channel $name]
  set rowkind($name) $kind
  set rowdevs($name) {}
  set edge_left 0
  set edge_right 0
  set last_left ""
  set last_right ""
  if {[llength $center]} {
    set d [add_device $name $center 0]
    set half [expr {[diff_width $dev($d,l) $dev($d,nf)] / 2.0}]
    set edge_left -$half
    set edge_right $half
    set last_left $dev($d,kind)
    set last_right $dev($d,kind)
  }
  foreach item $left {
    if {[lindex $item 0] eq "gap"} { set edge_left [expr {$edge_left - [lindex $item 1]}]; continue }
    set width [diff_width [lindex $item 3] [lindex $item 4]]
    set gap [expr {$last_left eq "" ? 0.2 : ($last_left ne [lindex $item 1] ? 0.7 : 0.4)}]
    set x [expr {$edge_left - $gap - $width / 2.0}]
    set d [add_device $name $item $x]
    set edge_left [expr {$x - $width / 2.0}]
    set last_left $dev($d,kind)
  }
  foreach item $right {
    if {[lindex $item 0] eq "gap"} { set edge_right [expr {$edge_right + [lindex $item 1]}]; continue }
    set width [diff_width [lindex $item 3] [lindex $item 4]]
    set gap [expr {$last_right eq "" ? 0.2 : ($last_right ne [lindex $item 1] ? 0.7 : 0.4)}]
    set x [expr {$edge_right + $gap + $width / 2.0}]
    set d [add_device $name $item $x]
    set edge_right [expr {$x + $width / 2.0}]
    set last_right $dev($d,kind)
  }
  foreach d $rowdevs($name) { set dev($d,x) [expr {$dev($d,x) + $shift}] }
  set rowkind($name,x1) [expr {$edge_left + $shift}]
  set rowkind($name,x2) [expr {$edge_right + $shift}]
}

proc band {name height} {
  global slots rowkind rowdevs
  lappend slots [list row $name]
  lappend slots [list channel $name]
  set rowkind($name) band
  set rowkind($name,height) $height
  set rowdevs($name) {}
}

# Record a device: name kind w l nf strips gates
# A gate given as =K is tied in metal1 to strip K.
proc add_device {rowname item x} {
  global dev rowdevs
  lassign $item name kind w l nf strips gates
  if {[llength $gates] == 1 && $nf > 1} { set gates [lrepeat $nf $gates] }
  if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} { error "$name: terminals do not match nf $nf" }
  foreach key {kind w l nf strips gates x} { set dev($name,$key) [set $key] }
  set dev($name,row) $rowname
  lappend rowdevs($rowname) $name
  return $name
}

proc strip_x {name k} {
  global dev
  set left [expr {$dev($name,x) - [diff_width $dev($name,l) $dev($name,nf)] / 2.0}]
  return [expr {$left + 0.145 + $k * ($dev($name,l) + 0.29)}]
}

proc finger_x {name k} {
  global dev
  return [expr {[strip_x $name $k] + ($dev($name,l) + 0.29) / 2.0}]
}

proc pad_offset {kind} { return [expr {[polarity $kind] eq "n" ? 0.16 : 0.205}] }

# Index of a channel slot by the row above it (top for the first)
proc channel_index {name} {
  global slots
  return [lsearch -exact $slots [list channel $name]]
}

proc row_index {name} {
  global slots
  return [lsearch -exact $slots [list row $name]]
}

# Collect every terminal as channel, net, x, side
proc collect_terminals {} {
  global slots dev rowdevs term netchannels
  array unset term
  array unset netchannels
  for {set i 1} {$i < [llength $slots]} {incr i 2} {
    set name [lindex $slots $i 1]
    set above [expr {$i - 1}]
    set below [expr {$i + 1}]
    foreach d $rowdevs($name) {
      set k 0
      foreach net $dev($d,strips) {
        lappend term($below) [list $net [strip_x $d $k] top]
        dict set netchannels($net) $below 1
        incr k
      }
      set k 0
      foreach net $dev($d,gates) {
        if {![string match =* $net]} {
          lappend term($above) [list $net [finger_x $d $k] bottom]
          dict set netchannels($net) $above 1
        }
        incr k
      }
    }
  }
}

# Find a free metal4 column near x
proc free_column {net x s1 s2 lo hi} {
  global columns blocks
  set base [expr {round($x / 0.1) * 0.1}]
  for {set k 0} {$k < 400} {incr k} {
    set c [expr {$base + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * 0.1}]
    if {$c < $lo || $c > $hi} continue
    set ok 1
    foreach col $columns {
      lassign $col cnet cx c1 c2
      if {$c1 <= $s2 && $s1 <= $c2 && abs($cx - $c) < 0.7} { set ok 0; break }
    }
    if {!$ok} continue
    foreach b $blocks {
      lassign $b bx1 bx2 b1 b2
      if {$b1 <= $s2 && $s1 <= $b2 && $c + 0.5 > $bx1 && $c - 0.5 < $bx2} { set ok 0; break }
    }
    if {$ok} { return [format %.3f $c] }
  }
  error "no column for $net"
}

proc column {net x s1 s2} {
  global columns colx
  lappend columns [list $net $x $s1 $s2]
  set colx($net) $x
}

# Give each net that spans channels or reaches a pin its column
proc plan_columns {pins fixed lo hi} {
  global netchannels term colx columns slots
  foreach {net x s1 s2} $fixed { column $net $x $s1 $s2 }
  set last [expr {[llength $slots] - 1}]
  foreach net [lsort [array names netchannels]] {
    if {[info exists colx($net)]} continue
    set chans [lsort -integer [dict keys $netchannels($net)]]
    set s1 [lindex $chans 0]
    set s2 [lindex $chans end]
    if {[dict exists $pins $net]} {
      if {[dict get $pins $net] eq "top"} { set s1 0 } else { set s2 $last }
    } elseif {[llength $chans] < 2} continue
    set sum 0.0
    set n 0
    foreach c $chans { foreach t $term($c) { if {[lindex $t 0] eq $net} { set sum [expr {$sum + [lindex $t 1]}]; incr n } } }
    column $net [free_column $net [expr {$sum / $n}] $s1 $s2 $lo $hi] $s1 $s2
  }
}

# Assign tracks by left edge, each net above the gates it crosses
proc plan_tracks {c} {
  global term colx columns spans track ntracks order shieldspan
  set nets {}
  if {![info exists term($c)]} { set term($c) {} }
  foreach t $term($c) {
    lassign $t net x
    if {![dict exists $nets $net]} { dict set nets $net [list $x $x] }
    lassign [dict get $nets $net] a b
    dict set nets $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
  }
  foreach col $columns {
    lassign $col net x s1 s2
    if {[dict exists $nets $net] && $s1 <= $c && $c <= $s2} {
      lassign [dict get $nets $net] a b
      dict set nets $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
  }
  foreach sp $spans {
    lassign $sp sc net a b
    if {$sc == $c && [dict exists $nets $net]} {
      lassign [dict get $nets $net] a0 b0
      dict set nets $net [list [expr {min($a, $a0)}] [expr {max($b, $b0)}]]
    }
  }
  # Give each mirrored pair the same span
  foreach {a b} {c1 c2 d1 d2 g1 g2 o1 o2 x1 x2 a1 a2} {
    if {[dict exists $nets $a] && [dict exists $nets $b]} {
      lassign [dict get $nets $a] a1 a2
      lassign [dict get $nets $b] b1 b2
      dict set nets $a [list [expr {min($a1, -$b2)}] [expr {max($a2, -$b1)}]]
      dict set nets $b [list [expr {min($b1, -$a2)}] [expr {max($b2, -$a1)}]]
    }
  }

  # Constraints from drops that pass close to a rising gate
  set below [dict create]
  foreach net [dict keys $nets] { dict set below $net {} }
  foreach t $term($c) {
    lassign $t a xa sa
    if {$sa ne "top"} continue
    foreach u $term($c) {
      lassign $u b xb sb
      if {$sb ne "bottom" || $a eq $b} continue
      if {abs($xa - $xb) < 0.45} { dict lappend below $b $a }
    }
  }
  set left [dict keys $nets]
  set k 0
  if {[info exists order($c)]} {
    foreach row $order($c) {
      foreach net $row {
        if {[string match *_shield* $net]} { set ab $shieldspan } else { set ab [dict get $nets $net] }
        lassign $ab a b
        set grow [expr {max(0.25, (0.75 - ($b - $a)) / 2.0)}]
        set track($c,$net) [list $k [expr {$a - $grow}] [expr {$b + $grow}]]
        set left [lsearch -all -inline -not -exact $left $net]
      }
      incr k
    }
  }
  while {[llength $left]} {
    set ready {}
    foreach net $left {
      set ok 1
      foreach a [dict get $below $net] { if {[lsearch -exact $left $a] >= 0} { set ok 0; break } }
      if {$ok} { lappend ready [list $net {*}[dict get $nets $net]] }
    }
    if {![llength $ready]} { error "channel $c: constraint cycle among $left" }
    set end -1e9
    foreach r [lsort -real -index 1 $ready] {
      lassign $r net a b
      set grow [expr {max(0.25, (0.75 - ($b - $a)) / 2.0)}]
      if {$a - $grow >= $end + 0.3} {
        set track($c,$net) [list $k [expr {$a - $grow}] [expr {$b + $grow}]]
        set end [expr {$b + $grow}]
        set left [lsearch -all -inline -not -exact $left $net]
      }
    }
    incr k
  }
  set ntracks($c) $k

  # Check the forced rows against the drops and rises
  foreach t $term($c) {
    lassign $t a xa sa
    if {$sa ne "top"} continue
    foreach u $term($c) {
      lassign $u b xb sb
      if {$sb eq "bottom" && $a ne $b && abs($xa - $xb) < 0.45 && [lindex $track($c,$a) 0] >= [lindex $track($c,$b) 0]} {
        error "channel $c: $a drops across $b"
      }
    }
  }
}

# Row heights from their tallest device and gate pad
proc row_height {name} {
  global rowdevs dev rowkind
  if {$rowkind($name) eq "band"} { return $rowkind($name,height) }
  set h 0
  foreach d $rowdevs($name) {
    set h [expr {max($h, $dev($d,w) + [pad_offset $dev($d,kind)] + 0.23)}]
  }
  return $h
}

proc group_kind {name} {
  global rowkind
  set k $rowkind($name)
  return [expr {$k eq "band" ? $k : [polarity $k]}]
}

# Stack the slots from the top edge down
proc plan_heights {} {
  global slots ntracks pitch3 sloty rowy0 rowtop
  set y 0.0
  set sloty(0) $y
  set prev ""
  for {set i 0} {$i < [llength $slots]} {incr i} {
    lassign [lindex $slots $i] type name
    if {$type eq "channel"} {
      set n $ntracks($i)
      set next [expr {$i + 1 < [llength $slots] ? [lindex $slots [expr {$i + 1}] 1] : ""}]
      set gap [expr {$n > 0 ? ($n - 1) * $pitch3 + 0.85 : 1.25}]
      if {$prev ne "" && $next ne "" && [group_kind $prev] ne [group_kind $next]} { set gap [expr {max($gap, 2.0)}] }
      if {$prev eq "" || $next eq ""} { set gap [expr {max($gap, 1.5)}] }
      set sloty($i) [expr {$y - 0.4}]
      set y [expr {$y - $gap}]
    } else {
      set rowtop($name) $y
      set y [expr {$y - [row_height $name]}]
      set rowy0($name) $y
      set prev $name
    }
  }
  set sloty(end) $y
}

proc track_y {c net} {
  global track sloty pitch3
  return [expr {$sloty($c) - [lindex $track($c,$net) 0] * $pitch3}]
}

proc via1_vert {x y} {
  setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  paint via1
  setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
  paint m1
  paint m2
}

# Draw the devices, their drops and rises, and the tracks
proc draw_rows {} {
  global slots rowdevs dev kinds rowy0 track
  for {set i 1} {$i < [llength $slots]} {incr i 2} {
    set name [lindex $slots $i 1]
    foreach d $rowdevs($name) {
      set kind $dev($d,kind)
      set shift [expr {[polarity $kind] eq "n" ? 0.155 : 0.18}]
      set w $dev($d,w)
      set y0 $rowy0($name)
      device $d $kinds($kind) $dev($d,x) [expr {$y0 + $w / 2.0 + $shift}] w $w l $dev($d,l) nf $dev($d,nf) guard 0 botc 0
      set pady [expr {$y0 + $w + [pad_offset $kind] + 0.115}]
      set k 0
      foreach net $dev($d,strips) {
        set x [strip_x $d $k]
        via1_vert $x [expr {$y0 + 0.18}]
        set ty [track_y [expr {$i + 1}] $net]
        rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.14}] [expr {$x + 0.13}] [expr {$y0 + 0.18}]
        via2 $x $ty
        incr k
      }
      set k 0
      foreach net $dev($d,gates) {
        set x [finger_x $d $k]
        if {[string match =* $net]} {
          set sx [strip_x $d [string range $net 1 end]]
          rect metal1 [expr {$sx - 0.115}] [expr {$y0 + $w - 0.2}] [expr {$sx + 0.115}] [expr {$pady + 0.115}]
          rect metal1 [expr {min($sx, $x) - 0.115}] [expr {$pady - 0.115}] [expr {max($sx, $x) + 0.115}] [expr {$pady + 0.115}]
        } else {
          via1 $x $pady
          set ty [track_y [expr {$i - 1}] $net]
          rect metal2 [expr {$x - 0.13}] [expr {$pady}] [expr {$x + 0.13}] [expr {$ty + 0.14}]
          via2 $x $ty
        }
        incr k
      }
    }
  }
  foreach key [array names track] {
    lassign [split $key ,] c net
    lassign $track($key) k x1 x2
    set ty [track_y $c $net]
    rect metal3 $x1 [expr {$ty - 0.165}] $x2 [expr {$ty + 0.165}]
  }
}

# Draw the metal4 columns with a via on each of their tracks
proc draw_columns {skip} {
  global columns track sloty
  foreach col $columns {
    lassign $col net x s1 s2
    if {[lsearch -exact $skip $net] >= 0} continue
    set ys {}
    foreach key [array names track "*,$net"] {
      lassign [split $key ,] c
      if {$c < $s1 || $c > $s2} continue
      set ty [track_y $c $net]
      lappend ys $ty
      via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }
    if {$s1 == 0} { lappend ys [expr {$sloty(0) + 0.4}] }
    if {$s2 == [llength $::slots] - 1} { lappend ys $sloty(end) }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
  }
}

# Stack vias from a ring's metal1 up to a rail
proc rail_tie {x y} {
  set y [s $y]
  via1 $x $y
  via2 $x $y
  via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
}

# ---- cmp ---------------------------------------------------------------------
start cmp
set half 12.5

# Place the bias
row R0 n {XMR n 0.42 8 1 {VSS pbias} EN} {} {
  {XMD n 0.42 2 1 {vb VSS} =0}
} -2.4

# Place the input switches, loads and the auto-zero NMOS
row R1 n {} {
  {XSA nlvt 0.42 0.15 1 {INN g1} azd}
  {XSP nlvt 0.42 0.15 1 {g1 INP} azdb}
  {XZ1N n 0.42 0.15 1 {VSS azb} AZ}
  {XL1 n 0.42 2.6 1 {d1 VSS} EN}
  {XZ2N n 0.42 1 1 {azd VSS} azb}
} {
  {XSD nlvt 0.42 0.15 1 {g2 INN} azd}
  {XSN nlvt 0.42 0.15 1 {INN g2} VDD_LV}
  {XZ3N n 0.42 0.15 1 {azdb VSS} azd}
  {XL2 n 0.42 2.6 1 {VSS d2} EN}
}

# Place the upper half of the pair quad with the tail and auto-zero PMOS
row R2 p {XQA lvt 4 0.35 2 {d1 tail d2} {g1 g2}} {
  {XMTA p 4 1 2 {tail VDD_LV tail} pbias}
  {XZ1P p 0.84 0.15 1 {azb VDD_LV} AZ}
  {XZ2P p 0.42 1 1 {VDD_LV azd} azb}
  {XZ3P p 0.84 0.15 1 {azdb VDD_LV} azd}
} {
  {XMTB p 4 1 2 {VDD_LV tail VDD_LV} pbias}
  {XMB p 4 1 1 {pbias VDD_LV} =0}
  {XMU p 0.42 0.15 1 {VDD_LV pbias} EN}
}

# Place the lower half of the quad, the storage switches and the vb source
row R3 p {XQB lvt 4 0.35 2 {d2 tail d1} {g2 g1}} {
  {XW1 lvt 0.42 0.35 1 {vb c1} azb}
  {XMVA p 4 1 1 {VDD_LV vb} pbias}
} {
  {XW2 lvt 0.42 0.35 1 {c2 vb} azb}
  {XMVB p 4 1 1 {vb VDD_LV} pbias}
}

# Leave the band for the storage capacitors
band MIM 10.4

# Place the latch input pair between dummies, with the tail and regenerating NMOS
row R4 n {XI n 4 1 8 {lt x1 lt x2 lt x2 lt x1 lt} {c1 c1 c2 c2 c2 c2 c1 c1}} {
  {XDL n 4 1 1 {VSS VSS} =0}
  {XN1 n 4 0.5 1 {x1 o1} o2}
  {XLTA n 2 0.15 1 {lt VSS} clki}
} {
  {XDR n 4 1 1 {VSS VSS} =1}
  {XN2 n 4 0.5 1 {o2 x2} o1}
  {XLTB n 2 0.15 1 {VSS lt} clki}
}

# Place the latch PMOS and the readers' pull-ups
row R5 p {} {
  {XP1 p 4 0.5 1 {VDD_LV o1} o2}
  {XR1 p 0.84 0.15 1 {o1 VDD_LV} clki}
  {XR3 p 0.84 0.15 1 {VDD_LV x1} clki}
  {XA1P p 0.42 0.5 1 {a1 VDD_LV} o1}
} {
  {XP2 p 4 0.5 1 {o2 VDD_LV} o1}
  {XR2 p 0.84 0.15 1 {VDD_LV o2} clki}
  {XR4 p 0.84 0.15 1 {x2 VDD_LV} clki}
  {XA2P p 0.42 0.5 1 {VDD_LV a2} o2}
}

# Place the PMOS logic clear of the latch nets, the SR latch mirrored
row R6 p {} {
  {gap 4.0}
  {XS2 p 0.84 0.15 1 {s1 q} qb}
  {XS1 p 0.84 0.15 1 {VDD_LV s1} a1}
  {XKP2 p 1.5 0.15 1 {VDD_LV clki} clkb}
  {XKP p 1 0.15 1 {clkb VDD_LV} CLK}
} {
  {gap 4.0}
  {XS6 p 0.84 0.15 1 {qb s2} q}
  {XS5 p 0.84 0.15 1 {s2 VDD_LV} a2}
  {XEP p 0.42 0.15 1 {enb VDD_LV} EN}
  {XBP p 1 0.15 1 {VDD_LV OUT} qb}
}

# Place the readers' pull-downs and the NMOS logic
row R7 n {} {
  {XA1N n 1 0.15 1 {a1 VSS} o1}
  {gap 3.0}
  {XS3 n 0.42 0.15 1 {q VSS} a1}
  {XS4 n 0.42 0.15 1 {VSS q} qb}
  {XQR n 0.42 0.15 1 {VSS q} enb}
  {XKN2 n 0.75 0.15 1 {VSS clki} clkb}
  {XKN n 0.5 0.15 1 {clkb VSS} CLK}
} {
  {XA2N n 1 0.15 1 {VSS a2} o2}
  {gap 3.0}
  {XS7 n 0.42 0.15 1 {VSS qb} a2}
  {XS8 n 0.42 0.15 1 {qb VSS} q}
  {XEN n 0.42 0.15 1 {enb VSS} EN}
  {XBN n 0.5 0.15 1 {OUT VSS} qb}
}

foreach r {R0 R1 R2 R3 R4 R5 R6 R7} {
  if {$rowkind($r,x1) < -$half + 0.6 || $rowkind($r,x2) > $half - 0.6} {
    puts "row $r runs from $rowkind($r,x1) to $rowkind($r,x2)"
  }
}
collect_terminals

# Fix the rails, the capacitor plates and the columns kept symmetric
# AZ falls as the offset is stored, so it runs down the axis between the two
# bottom plates. Beside one top plate it had coupled 0.7 fF into c1 alone.
# The strobe takes two columns, one each side of AZ, to load o1 and o2 alike.
set c3m [channel_index R3]
set cm4 [channel_index MIM]
set band_slot [row_index MIM]
set last [expr {[llength $slots] - 1}]
set cap_x 5.53
set fixed [list VSS -$half 0 $last VDD_LV $half 0 $last \
  c1 -5.5 $c3m $cm4 c2 5.5 $c3m $cm4 \
  d1 -0.86 [channel_index R1] $band_slot d2 0.86 [channel_index R1] $band_slot \
  INP -2.3 0 [channel_index R1] INN 2.3 0 [channel_index R1] \
  g1 -1.6 [channel_index R1] [channel_index R2] g2 1.6 [channel_index R1] [channel_index R2] \
  AZ 0 [channel_index R0] $last clki -0.8 $cm4 $last clki 0.8 $cm4 $last \
  o1 -1.6 $cm4 [channel_index R6] o2 1.6 $cm4 [channel_index R6] \
  a1 -5.0 [channel_index R5] $last a2 5.0 [channel_index R5] $last \
  x1 -2.9 [channel_index R4] [channel_index R5] x2 2.9 [channel_index R4] [channel_index R5]]
lappend blocks [list -10.6 10.6 $band_slot $band_slot]
lappend blocks [list -4.3 4.3 $cm4 $last]
foreach {net x} {c1 -5.5 c2 5.5} { lappend blocks [list [expr {$x - 0.3}] [expr {$x + 0.3}] $c3m $cm4] }
foreach {net x} {d1 -0.86 d2 0.86} { lappend blocks [list [expr {$x - 0.24}] [expr {$x + 0.24}] [channel_index R1] $band_slot] }
lappend spans [list $cm4 c1 -5.8 5.8] [list $cm4 c2 -5.8 5.8]
lappend spans [list $c3m c1 -5.8 5.8] [list $c3m c2 -5.8 5.8]
lappend spans [list $c3m VDD_LV -6.0 6.0]

# Shield the storage nodes above and below with VSS tracks
# Tracks left in left-edge order put clki and VDD_LV beside one side only of
# each pair, and the stored trip moved by 3 to 6 mV.
set shieldspan [list -$half 5.8]
set order($c3m) {VSS_shield1 c1 c2 VSS_shield2}
set order($cm4) {clki VSS_shield3 o2 o1 VSS_shield1 c1 c2 VSS_shield2}

# Sandwich each latch pair between like neighbours
set order([channel_index R4]) {lt VSS o2 x1 x2 o1 VSS_shield1 clki}
set order([channel_index R5]) {{x1 x2} VDD_LV o1 o2 VSS_shield1 {a1 a2}}
set order([channel_index R6]) {{o1 o2} VSS_shield1}

# Route the channels
set pins {INP top INN top CLK bottom EN bottom AZ bottom OUT bottom}
plan_columns $pins $fixed [expr {-$half + 1.0}] [expr {$half - 1.0}]
for {set c 0} {$c < [llength $slots]} {incr c 2} { plan_tracks $c }
plan_heights
foreach c [lsort -integer [array names ntracks]] { puts "channel $c: $ntracks($c) tracks" }
foreach col $columns { puts "column $col" }

# Draw the devices and channels
draw_rows
draw_columns {VSS VDD_LV c1 c2 d1 d2}

# Place the storage capacitors, bottom plates facing the axis
set ycap [expr {($rowtop(MIM) + $rowy0(MIM)) / 2.0}]
device XC1 sky130_fd_pr__cap_mim_m3_1 -$cap_x $ycap w 8 l 8
device XC2 sky130_fd_pr__cap_mim_m3_1 $cap_x $ycap w 8 l 8 rotate 180

# Join the bottom plates to d1 and d2
foreach {net side} {d1 -1 d2 1} {
  set x1 [expr {$side * ($cap_x - 4.43)}]
  set x2 [expr {$side * ($cap_x - 4.91)}]
  set ty [track_y $c3m $net]
  rect metal4 [expr {min($x1, $x2)}] [expr {$ycap + 4.0}] [expr {max($x1, $x2)}] [expr {$ty + 0.2}]
  set xc [expr {($x1 + $x2) / 2.0}]
  foreach c [list [channel_index R1] [channel_index R2] $c3m] {
    if {[info exists track($c,$net)]} {
      set ty [track_y $c $net]
      via3 [expr {$xc - 0.16}] [expr {$ty - 0.16}] [expr {$xc + 0.16}] [expr {$ty + 0.16}]
      rect metal4 [expr {min($x1, $x2)}] [expr {$ycap + 4.0}] [expr {max($x1, $x2)}] [expr {$ty + 0.2}]
    }
  }
}

# Join the top plates to c1 and c2
foreach {net x} {c1 -5.5 c2 5.5} {
  set top [track_y $c3m $net]
  set bottom [track_y $cm4 $net]
  rect metal4 [expr {$x - 0.3}] [expr {$bottom - 0.2}] [expr {$x + 0.3}] [expr {$top + 0.2}]
  via3 [expr {$x - 0.16}] [expr {$top - 0.16}] [expr {$x + 0.16}] [expr {$top + 0.16}]
  via3 [expr {$x - 0.16}] [expr {$bottom - 0.16}] [expr {$x + 0.16}] [expr {$bottom + 0.16}]
}

# Ring each group of rows, n-well taps round the PMOS and p+ round the NMOS
set groups {{R0 R1 n} {R2 R3 p} {R4 R4 n} {R5 R6 p} {R7 R7 n}}
foreach g $groups {
  lassign $g first final kind
  set y1 [expr {$rowy0($final) - 0.6}]
  set y2 [expr {$rowtop($first) + 0.45}]
  thin_ring [expr {$kind eq "n" ? "psub" : "nwell"}] -$half $y1 $half $y2
  set x [expr {$kind eq "n" ? -$half : $half}]
  foreach r [lsort -unique [list $first $final]] {
    rail_tie $x [expr {($rowtop($r) + $rowy0($r)) / 2.0}]
  }
}

# Run the rails and join their tracks
set ytop [expr {$sloty(0) + 0.4}]
set ybottom $sloty(end)
rect metal4 [expr {-$half - 0.5}] $ybottom [expr {-$half + 0.5}] $ytop
rect metal4 [expr {$half - 0.5}] $ybottom [expr {$half + 0.5}] $ytop
foreach {net x} [list VSS -$half VDD_LV $half] {
  foreach key [concat [array names track "*,$net"] [array names track "*,${net}_shield*"]] {
    lassign [split $key ,] c name
    set ty [track_y $c $name]
    via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
  }
}

# Label the ports
pin VSS metal4 [expr {-$half - 0.5}] [expr {$ybottom}] [expr {-$half + 0.5}] [expr {$ybottom + 1.0}]
pin VDD_LV metal4 [expr {$half - 0.5}] [expr {$ybottom}] [expr {$half + 0.5}] [expr {$ybottom + 1.0}]
foreach net {INP INN} {
  set x $colx($net)
  pin $net metal4 [expr {$x - 0.2}] [expr {$ytop - 0.4}] [expr {$x + 0.2}] $ytop
}
foreach net {CLK EN AZ OUT} {
  set x $colx($net)
  pin $net metal4 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] [expr {$ybottom + 0.4}]
}
finish cmp

quit -noprompt
