# Row and channel router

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
set kinds(hn) sky130_fd_pr__nfet_g5v0d10v5
set kinds(hp) sky130_fd_pr__pfet_g5v0d10v5
set polarity(hn) n
set polarity(hp) p

# The well a kind of device sits in: n or p
proc polarity {kind} { return $::polarity($kind) }
set pitch3 0.65
set slots {}
set columns {}
set blocks {}
set spans {}
set mirrored {}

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
# With longest_first, the nets that cross the most channels are placed first,
# so the short ones near the middle leave them room.
proc plan_columns {pins fixed lo hi {longest_first 0}} {
  global netchannels term colx columns slots
  foreach {net x s1 s2} $fixed { column $net $x $s1 $s2 }
  set last [expr {[llength $slots] - 1}]
  set wanted {}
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
    lappend wanted [list $net [expr {$sum / $n}] $s1 $s2 [expr {$s2 - $s1}]]
  }
  if {$longest_first} { set wanted [lsort -integer -decreasing -index 4 [lsort -real -index 1 $wanted]] }
  foreach w $wanted {
    lassign $w net centre s1 s2
    column $net [free_column $net $centre $s1 $s2 $lo $hi] $s1 $s2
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
  foreach {a b} $::mirrored {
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
# A dict of minimum gaps by channel, where given, replaces the gaps kept
# between rows of unlike wells and at the two ends.
proc plan_heights {{minimum ""}} {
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
      if {$minimum ne ""} {
        if {[dict exists $minimum $i]} { set gap [expr {max($gap, [dict get $minimum $i])}] }
      } else {
        if {$prev ne "" && $next ne "" && [group_kind $prev] ne [group_kind $next]} { set gap [expr {max($gap, 2.0)}] }
        if {$prev eq "" || $next eq ""} { set gap [expr {max($gap, 1.5)}] }
      }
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
