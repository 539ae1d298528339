# Comparator layout

set out build/layout
file mkdir $out
source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] channels.tcl]

# ---- cmp ---------------------------------------------------------------------
start cmp
set half 12.5
set mirrored {c1 c2 d1 d2 g1 g2 o1 o2 x1 x2 a1 a2}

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
