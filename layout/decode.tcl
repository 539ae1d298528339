# Phase request decoder layout

set out build/layout
file mkdir $out
source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] channels.tcl]

start decode

# Place the input inverters and the merging NANDs, each NMOS under its PMOS
# Minimum-length fingers are drawn one to a device: the generator staggers
# the gate contacts of a multi-finger device shorter than 0.26 um, top and
# bottom, and the router takes every gate from the top.
row P1 p {} {} {
  {XPI1 p 0.84 0.15 1 {I1B VDD_LV} I1}
  {XPB1A p 0.84 0.15 1 {VDD_LV B1} I1B}
  {XPB1B p 0.84 0.15 1 {B1 VDD_LV} S1B}
  {XPS1 p 0.84 0.15 1 {VDD_LV S1B} S1}
  {XPI2 p 0.84 0.15 1 {I2B VDD_LV} I2}
  {XPB2A p 0.84 0.15 1 {VDD_LV B2} I2B}
  {XPB2B p 0.84 0.15 1 {B2 VDD_LV} S2B}
  {XPS2 p 0.84 0.15 1 {VDD_LV S2B} S2}
  {XPI3 p 0.84 0.15 1 {I3B VDD_LV} I3}
  {XPB3A p 0.84 0.15 1 {VDD_LV B3} I3B}
  {XPB3B p 0.84 0.15 1 {B3 VDD_LV} S3B}
  {XPS3 p 0.84 0.15 1 {VDD_LV S3B} S3}
}
row N1 n {} {} {
  {XNI1 n 0.42 0.15 1 {I1B VSS} I1}
  {XNB1A n 0.84 0.15 1 {NB1 B1} I1B}
  {XNB1B n 0.84 0.15 1 {NB1 VSS} S1B}
  {XNS1 n 0.42 0.15 1 {VSS S1B} S1}
  {XNI2 n 0.42 0.15 1 {I2B VSS} I2}
  {XNB2A n 0.84 0.15 1 {NB2 B2} I2B}
  {XNB2B n 0.84 0.15 1 {NB2 VSS} S2B}
  {XNS2 n 0.42 0.15 1 {VSS S2B} S2}
  {XNI3 n 0.42 0.15 1 {I3B VSS} I3}
  {XNB3A n 0.84 0.15 1 {NB3 B3} I3B}
  {XNB3B n 0.84 0.15 1 {NB3 VSS} S3B}
  {XNS3 n 0.42 0.15 1 {VSS S3B} S3}
}

# Place the second stage, NMOS above PMOS
row N2 n {} {} {
  {XNC1 n 0.42 0.15 1 {B1B VSS} B1}
  {XNSA n 0.84 0.15 1 {SB NS} B1}
  {XNSB n 0.84 0.15 1 {NS VSS} B3B}
  {XNSO n 0.64 0.15 1 {REQ_S VSS} SB}
  {XNDA n 1.26 0.15 1 {DB ND1} B2}
  {XNDB n 1.26 0.15 1 {ND1 ND2} B1B}
  {XNDC n 1.26 0.15 1 {ND2 VSS} B3B}
  {XNDO n 0.64 0.15 1 {REQ_D VSS} DB}
  {XNC3 n 0.64 0.15 1 {B3B VSS} B3}
  {XNG n 0.64 0.15 1 {REQ_G VSS} B3B}
}
row P2 p {} {} {
  {XPC1 p 0.84 0.15 1 {B1B VDD_LV} B1}
  {XPSA p 0.84 0.15 1 {SB VDD_LV} B1}
  {XPSB p 0.84 0.15 1 {VDD_LV SB} B3B}
  {XPSO p 1.26 0.15 1 {REQ_S VDD_LV} SB}
  {XPDA p 0.84 0.15 1 {DB VDD_LV} B2}
  {XPDB p 0.84 0.15 1 {VDD_LV DB} B1B}
  {XPDC p 0.84 0.15 1 {DB VDD_LV} B3B}
  {XPDO p 1.26 0.15 1 {REQ_D VDD_LV} DB}
  {XPC3 p 1.26 0.15 1 {B3B VDD_LV} B3}
  {XPG p 1.26 0.15 1 {REQ_G VDD_LV} B3B}
}

# Centre every row on the axis
set low 1e9
set high -1e9
foreach r {P1 N1 N2 P2} {
  set shift [expr {round(($rowkind($r,x1) + $rowkind($r,x2)) / 2.0 / 0.01) * -0.01}]
  foreach d $rowdevs($r) { set dev($d,x) [expr {$dev($d,x) + $shift}] }
  foreach side {x1 x2} { set rowkind($r,$side) [expr {$rowkind($r,$side) + $shift}] }
  set low [expr {min($low, $rowkind($r,x1))}]
  set high [expr {max($high, $rowkind($r,x2))}]
}

# Size the cell from its widest row
set half [expr {($high - $low) / 2.0 + 0.8}]
puts "rows span [expr {2 * $half}] um with their rings"
collect_terminals

# Route the channels
set last [expr {[llength $slots] - 1}]
set fixed [list VSS -$half 0 $last VDD_LV $half 0 $last]
set pins {I1 top S1 top I2 top S2 top I3 top S3 top REQ_S bottom REQ_D bottom REQ_G bottom}
plan_columns $pins $fixed [expr {-$half + 1.0}] [expr {$half - 1.0}] 1
for {set c 0} {$c < [llength $slots]} {incr c 2} { plan_tracks $c }
plan_heights
foreach c [lsort -integer [array names ntracks]] { puts "channel $c: $ntracks($c) tracks" }
foreach col $columns { puts "column $col" }

# Draw the devices and channels
draw_rows
draw_columns {VSS VDD_LV}

# Ring the PMOS with n-well taps and the NMOS with p+ taps
foreach {first final kind x} [list P1 P1 nwell $half N1 N2 psub -$half P2 P2 nwell $half] {
  thin_ring $kind -$half [expr {$rowy0($final) - 0.6}] $half [expr {$rowtop($first) + 0.45}]
  foreach r [lsort -unique [list $first $final]] {
    rail_tie $x [expr {($rowtop($r) + $rowy0($r)) / 2.0}]
  }
}

# Run the rails and join their tracks
set ytop [expr {$sloty(0) + 0.4}]
set ybottom $sloty(end)
foreach {net x} [list VSS -$half VDD_LV $half] {
  foreach key [array names track "*,$net"] {
    lassign [split $key ,] c name
    set ty [track_y $c $name]
    via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
  }
}

# Label the ports, the rails along their whole length
pin VSS metal4 [expr {-$half - 0.5}] $ybottom [expr {-$half + 0.5}] $ytop
pin VDD_LV metal4 [expr {$half - 0.5}] $ybottom [expr {$half + 0.5}] $ytop
foreach net {I1 S1 I2 S2 I3 S3} {
  set x $colx($net)
  pin $net metal4 [expr {$x - 0.2}] [expr {$ytop - 0.4}] [expr {$x + 0.2}] $ytop
}
foreach net {REQ_S REQ_D REQ_G} {
  set x $colx($net)
  pin $net metal4 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] [expr {$ybottom + 0.4}]
}
finish decode

quit -noprompt
