# Level shifter layout

set out build/layout
file mkdir $out
source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] channels.tcl]

# Left and right diffusion edges of a row
proc row_edges {name} {
  global rowdevs dev
  set x1 1e9
  set x2 -1e9
  foreach d $rowdevs($name) {
    set half [expr {[diff_width $dev($d,l) $dev($d,nf)] / 2.0}]
    set x1 [expr {min($x1, $dev($d,x) - $half)}]
    set x2 [expr {max($x2, $dev($d,x) + $half)}]
  }
  return [list $x1 $x2]
}

# Left and right diffusion edges of a device
proc diff_edges {name} {
  global dev
  set half [expr {[diff_width $dev($name,l) $dev($name,nf)] / 2.0}]
  return [list [expr {$dev($name,x) - $half}] [expr {$dev($name,x) + $half}]]
}

# Lay a row's devices at given centres: name kind w l nf strips gates x
# Thick-oxide devices sit 0.3 um apart, so their HVI merges, or 1.07 um or
# more apart; the gaps the row procedure gives between them leave HVI slivers.
proc row_at {name kind items} {
  global slots rowkind rowdevs
  if {[llength $slots] == 0} { lappend slots [list channel top] }
  lappend slots [list row $name] [list channel $name]
  set rowkind($name) $kind
  set rowdevs($name) {}
  foreach item $items { add_device $name [lrange $item 0 6] [lindex $item 7] }
  lassign [row_edges $name] rowkind($name,x1) rowkind($name,x2)
}

# ---- ls_hv -------------------------------------------------------------------
start ls_hv

# Place the input inverter, INB over MN2's gate
row_at T p {
  {XPI p 0.84 0.15 1 {VDD_LV INB} IN -1.51}
  {XNI n 0.42 0.15 1 {INB VSS} IN 0.22}
}

# Place the pull-downs with the leaker as a third finger
row_at MN hn {
  {XMN hn 3 0.5 3 {X VSS Y VSS} {IN INB =3} 0}
}

# Place the keepers and the gate load on Y, X's gate over X's drain
row_at K1 hn {
  {XK hn 0.84 0.5 2 {Y VSS X} {X Y} -0.79}
  {XCY hn 1 1 1 {VSS VSS} Y 1.235}
}

# Place the output NMOS
# Each gate lies 0.45 um or more off the other nets' drops, and the pair
# 1.07 um apart, so their HVI leaves no gap under the 0.7 um spacing.
row_at K2 hn {
  {XNOB hn 0.42 0.5 1 {OUTB VSS} Y -1.16}
  {XNO hn 1 0.5 1 {VSS OUT} X 1.05}
}

# Place the cross-coupled loads
row_at P2 hp {
  {XMP2 hp 0.42 2 1 {Y VDD} X -1.44}
  {XMP1 hp 0.42 0.5 1 {VDD X} Y 0.94}
}

# Place the output PMOS
row_at P1 hp {
  {XPOB hp 0.84 0.5 1 {OUTB VDD} Y -2.165}
  {XPO hp 1 0.5 1 {VDD OUT} X 1.165}
}

foreach r {T MN K1 K2 P2 P1} { puts "row $r: [row_edges $r]" }
collect_terminals

# Fix the columns, X and Y mirrored about the axis
set cT [channel_index T]
set cMN [channel_index MN]
set cK1 [channel_index K1]
set cK2 [channel_index K2]
set cP2 [channel_index P2]
set cP1 [channel_index P1]
set last [expr {[llength $slots] - 1}]
set fixed [list X -1.5 $cMN $cP2 Y 1.5 $cMN $cP2 VSS 0 0 $cK2 VDD 0 $cP2 $last \
  IN -0.79 0 $cT VDD_LV -1.73 0 $cT OUTB -2.4 $cK2 $last OUT 2.3 $cK2 $last]

# Run a quiet track between X and Y where they cross
# Each cross-coupled row turns X and Y over, so in the channel below it
# each runs across the other's half to reach its column.
set order($cK1) {X VSS Y}
set order($cP2) {X VDD Y}
set order($cK2) {{OUTB OUT} VSS {X Y}}
lappend spans [list $cK1 VSS -1.7 1.7] [list $cP2 VDD -1.7 1.7]

# Route the channels
set left -3.55
set right 3.05
set pins {VSS top VDD_LV top IN top VDD bottom OUT bottom OUTB bottom}
plan_columns $pins $fixed [expr {$left + 0.6}] [expr {$right - 0.6}]
for {set c 0} {$c < [llength $slots]} {incr c 2} { plan_tracks $c }
plan_heights [dict create $cT 2.4 $cK2 2.3]
foreach c [lsort -integer [array names ntracks]] { puts "channel $c: $ntracks($c) tracks" }
foreach col $columns { puts "column $col" }

# Draw the devices and channels
draw_rows
draw_columns {}

# Ring XPI with n-well taps
lassign [diff_edges XPI] x1 x2
set top [expr {$sloty(0) + 0.4}]
thin_ring nwell [expr {$x1 - 0.37}] [expr {$rowy0(T) - 0.37}] [expr {$x2 + 0.37}] [expr {$rowtop(T) + 0.3}]
via1 [strip_x XPI 0] [expr {$rowy0(T) - 0.37}]

# Ring the input inverter with p+ taps out to the cell's edges
# The next copy abuts at the edge. Its taps merge with these, and the side
# contacts sit 0.3 um in, since two contact columns that touch are refused.
set y1 [expr {$rowy0(T) - 0.95}]
set y2 [expr {$top + 0.3}]
thin_ring psub [expr {$left + 0.3}] $y1 [expr {$right - 0.3}] $y2
rect psd $left [expr {$y1 - 0.085}] [expr {$left + 0.3}] [expr {$y2 + 0.085}]
rect psd [expr {$right - 0.3}] [expr {$y1 - 0.085}] $right [expr {$y2 + 0.085}]
via1 $colx(VSS) [expr {$top + 0.3}]
via2 $colx(VSS) [expr {$top + 0.3}]

# Ring the thick-oxide NMOS with p+ taps
set y1 [expr {$rowy0(K2) - 0.67}]
ring psub [expr {$left + 0.3}] $y1 [expr {$right - 0.3}] [expr {$rowtop(MN) + 0.6}]
foreach x [list [strip_x XNOB 1] [strip_x XNO 0]] { via1 $x $y1 }

# Ring the thick-oxide PMOS with n-well taps
set y1 [expr {$rowy0(P1) - 0.4}]
ring nwell [expr {$left + 0.415}] $y1 [expr {$right - 0.415}] [expr {$rowtop(P2) + 0.45}]
foreach x [list [strip_x XPOB 1] [strip_x XPO 0]] { via1 $x $y1 }

# Run the rails across the cell and join their columns
set bottom $sloty(end)
set rail_vss [list [expr {$top + 0.2}] [expr {$top + 0.8}]]
set rail_lv [list [expr {$top + 1.1}] [expr {$top + 1.7}]]
set rail_vdd [list [expr {$bottom - 0.8}] [expr {$bottom - 0.2}]]
foreach {net rail} [list VSS $rail_vss VDD_LV $rail_lv VDD $rail_vdd] {
  lassign $rail y1 y2
  set x $colx($net)
  rect metal4 [expr {$x - 0.2}] [expr {min($y1, $top)}] [expr {$x + 0.2}] [expr {max($y2, $bottom)}]
  via3 [expr {$x - 0.16}] [expr {($y1 + $y2) / 2.0 - 0.16}] [expr {$x + 0.16}] [expr {($y1 + $y2) / 2.0 + 0.16}]
  pin $net metal3 $left $y1 $right $y2
}

# Label the signal ports at the column ends
set x $colx(IN)
rect metal4 [expr {$x - 0.2}] $top [expr {$x + 0.2}] [expr {$top + 1.7}]
pin IN metal4 [expr {$x - 0.2}] [expr {$top + 1.3}] [expr {$x + 0.2}] [expr {$top + 1.7}]
foreach net {OUT OUTB} {
  set x $colx($net)
  rect metal4 [expr {$x - 0.2}] [expr {$bottom - 0.8}] [expr {$x + 0.2}] $bottom
  pin $net metal4 [expr {$x - 0.2}] [expr {$bottom - 0.8}] [expr {$x + 0.2}] [expr {$bottom - 0.4}]
}
finish ls_hv

quit -noprompt
