# High-voltage core layout

set out build/layout
file mkdir $out
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
source [file join [file dirname [info script]] procs.tcl]

# ---- boot --------------------------------------------------------------------
start boot

# Place Cf and join its bottom plates
device XCF sky130_fd_pr__cap_mim_m3_1 0 0 w 30 l 26.5 nx 3 ny 4
rect metal3 -48.99 -58.2 48.99 58.2
foreach cx {-33.06 0 33.06} { rect metal4 [expr {$cx - 1}] -61.0 [expr {$cx + 1}] 57.5 }

# Run the CT bus to the CT track
rect metal4 -35.0 -63.5 54.0 -60.5
rect metal4 52.0 -63.5 54.0 -16.6

# Run the CB bus to M1 and M2
rect metal3 48.9 0.5 76.0 10.0
rect metal3 50.0 -16.2 51.5 1.0

# Lay drain and source tracks below, gate tracks above
set x2 163.0
track CB -16.0 50.0 $x2
track CT -17.6 52.0 $x2 2.0
via3 52.2 -18.4 53.8 -16.8
track VDD -20.2 55.0 $x2 2.0
# The internal nets run only as far as their devices, so each track passes
# few neighbours. Full-length tracks kicked SETON and SETONB past the rails.
set k 0
foreach {net x1 x3} {NW 102.8 159.5 GW 114.0 136.3 GX 124.7 148.7 SETONB 115.0 133.2} {
  track $net [expr {-22.0 - 0.9 * $k}] $x1 $x3
  incr k
}
track VSS -26.0 55.0 $x2 1.0
# SETON and SETONB lie outermost, a track clear of GW, and G2B lies away
# from GPAB, since each is weakly held while its neighbour swings by VDD. GW
# runs the whole length beside GPB, which it helps down with CT on the fall.
foreach {net y x1 x3} [list G2B 16.0 55.0 $x2 G1 16.9 55.0 $x2 GPAB 17.8 55.0 $x2 GPB 18.7 55.0 $x2 \
    GW_G 19.6 55.0 $x2 SETONB_G 21.4 115.1 136.5 SETON 22.3 55.0 $x2] {
  track $net $y $x1 $x3
}

# Draw M1 in its p+ guard
mos XM1 $nmos 62.0 0 20 0.5 10
ring psub 56.0 -12.0 68.0 12.0
tap_strips XM1 1 0.6 9.4
rect metal2 57.9 0.5 66.1 9.5
via2 58.0 0.7 66.0 9.3
tap_strips XM1 0 -9.4 -0.6
bar_to_track 57.9 66.1 -0.5 -26.5 -25.5
via1 57.9 -12.13 66.1 -11.87
gate_bar XM1
gate XM1 G1

# Draw M2 in its n+ guard
mos XM2 $pmos 74.0 0 10 0.5 4
ring nwell 71.0 -7.0 77.0 7.0
tap_strips XM2 1 0.6 4.4
rect metal2 72.2 0.5 75.8 4.5
via2 72.3 0.7 75.7 4.3
tap_strips XM2 0 -4.4 -0.6
bar_to_track 72.2 75.8 -0.5 -21.2 -19.2
via1 72.2 -7.13 75.8 -6.87
gate_bar XM2
gate XM2 G2B

# Draw the chain, keeper and well switch in NW
mos XMPA $pmos 86.0 0 10 0.5 10
mos XMPB $pmos 95.0 0 10 0.5 10
mos XMPK $pmos 101.5 0 10 0.5 1
mos XMWA $pmos 103.6 0 10 0.5 1
mos XMWB $pmos 108.6 0 10 0.5 8
ring nwell 80.0 -7.0 113.0 7.0
tap_strips XMPA 1 0.6 4.4
tap_strips XMPB 0 0.6 4.4
tap_strips XMPK 0 0.6 4.4
rect metal2 81.9 0.5 101.3 4.5
tap_strips XMPA 0 -4.4 -0.6
bar_to_track 81.9 90.1 -0.5 -21.2 -19.2
tap_strips XMPB 1 -4.4 -0.6
bar_to_track 90.9 99.1 -0.5 -18.6 -16.6
gate_bar XMPA
gate XMPA GPAB
gate_bar XMPB
gate XMPB GPB
sd XMPK 1 VDD
gate XMPK GW_G
sd XMWA 0 NW
sd XMWA 1 VDD
gate XMWA GPB
foreach i {0 2 4 6 8} { sd XMWB $i CT }
foreach i {1 3 5 7} { sd XMWB $i NW }
gate_bar XMWB
gate XMWB GW_G
tie NW 112.3 -7.0

# Draw the GW logic PMOS
mos XMGIP $pmos 119.0 0 2 0.5 1
mos XMGU $pmos 122.0 0 4 0.5 1
mos XMGP $pmos 125.0 0 4 0.5 1
ring nwell 117.0 -5.0 127.5 5.0
sd XMGIP 0 SETONB
sd XMGIP 1 VDD
gate XMGIP SETON
sd XMGU 0 GW
sd XMGU 1 VDD
gate XMGU SETONB_G
sd XMGP 0 GW
sd XMGP 1 GX
gate XMGP G2B
tie VDD 126.8 -5.0

# Draw the GW logic NMOS
mos XMGI $nmos 133.0 0 1 0.5 1
mos XMGN $nmos 136.0 0 2 0.5 1
ring psub 130.5 -5.0 138.0 5.0
sd XMGI 0 SETONB
sd XMGI 1 VSS
gate XMGI SETON
sd XMGN 0 GW
sd XMGN 1 GX
gate XMGN SETONB_G
tie VSS 131.5 -5.0

# Isolate MGK and MGS in a p-well at CB
ring dnwell 142.0 -6.2 154.0 6.2
rect pwell 143.5 -4.7 152.5 4.7
ring psub 144.0 -4.2 152.0 4.2
mos XMGK $nmos 146.0 0 0.42 1 1
mos XMGS $nmos 148.5 0 2 0.5 1
sd XMGK 0 GX
sd XMGK 1 CB
gate XMGK SETON
sd XMGS 0 GX
sd XMGS 1 CB
gate XMGS GPB
tie CT 143.0 -6.23
tie CB 151.5 -4.2

# Join gate tracks to their nets
foreach {net gnet x} {GW GW_G 114.5 SETONB SETONB_G 115.5} {
  set y1 $tracky($net)
  set y2 $tracky($gnet)
  rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.19}] [expr {$x + 0.13}] [expr {$y2 + 0.19}]
  via2 $x $y1
  via2 $x $y2
}

# Place the NW resistor
device XRNW sky130_fd_pr__res_xhigh_po_0p35 159.0 0 l 88
via1 159.0 44.5
to_track VDD 159.0 44.5
via1 159.0 -44.5
to_track NW 159.0 -44.5
mcon 158.175 -36.0 158.345 -28.0 vert
via1 158.26 -28.5
to_track VSS 158.26 -28.5

# Label the ports
foreach net {CT CB VDD VSS G1 G2B GPAB GPB SETON} {
  set y $tracky($net)
  pin $net metal3 55.2 [expr {$y - 0.2}] 55.8 [expr {$y + 0.2}]
}
finish boot

# ---- ostack ------------------------------------------------------------------
start ostack

# Interleave M4 and M3 in one row
# Each finger's gate is its own, so G4 is joined on the top pads and G3 below.
mos XSTACK $nmos 0 0 10 0.5 10
set g4 {0 3 4 7 8}
set g3 {1 2 5 6 9}
set pitch $dev(XSTACK,pitch)
set ytop [expr {($dev(XSTACK,gy1) + $dev(XSTACK,gy2)) / 2}]
foreach f $g4 { via1 [expr {($f - 4.5) * $pitch}] $ytop }
foreach f $g3 { via1 [expr {($f - 4.5) * $pitch}] [expr {-$ytop}] }
rect metal2 -4.2 [expr {$ytop - 0.18}] 4.2 [expr {$ytop + 0.18}]
rect metal2 -4.2 [expr {-$ytop - 0.18}] 4.2 [expr {-$ytop + 0.18}]

# Strap OUT, MID and VSS strips
foreach i {0 4 8} { set sx [strip XSTACK $i]; via1 [expr {$sx - 0.13}] 2.0 [expr {$sx + 0.13}] 4.5 }
foreach i {1 3 5 7 9} { set sx [strip XSTACK $i]; via1 [expr {$sx - 0.13}] -1.3 [expr {$sx + 0.13}] 1.3 }
foreach i {2 6 10} { set sx [strip XSTACK $i]; via1 [expr {$sx - 0.13}] -4.5 [expr {$sx + 0.13}] -2.0 }
rect metal2 -7.5 1.9 4.1 4.6
rect metal2 -4.1 -1.4 4.1 1.4
rect metal2 -4.1 -4.6 6.13 -1.9
via1 5.87 -4.4 6.13 -2.1

# Place the Vgs clamp
mos XMK $nmos 2.0 8.0 1 0.5 1 botc 0
set left [strip XMK 0]
set right [strip XMK 1]
rect metal1 $dev(XMK,gx1) $dev(XMK,gy1) [expr {$right + 0.115}] $dev(XMK,gy2)
rect metal1 [expr {$right - 0.115}] $dev(XMK,bot) [expr {$right + 0.115}] $dev(XMK,gy2)
via1 $right $dev(XMK,y)
via2 $right $dev(XMK,y)
rect metal3 [expr {$right - 0.19}] -0.165 [expr {$right + 0.19}] [expr {$dev(XMK,y) + 0.165}]
via2 $right 0
rect metal1 [expr {$left - 0.115}] [expr {$dev(XMK,bot) - 0.5}] [expr {$left + 0.115}] $dev(XMK,bot)
via1 $left [expr {$dev(XMK,bot) - 0.37}]
rect metal2 [expr {$left - 0.13}] $ytop [expr {$left + 0.13}] [expr {$dev(XMK,bot) - 0.24}]

# Ring the stack with a p+ guard
ring psub -6.0 -7.0 6.0 10.5

# Label the ports
rect metal2 -3.5 $ytop -3.2 11.5
rect metal2 -3.5 -8.0 -3.2 [expr {-$ytop}]
pin OUT metal2 -7.5 1.9 -6.6 4.6
pin G4 metal2 -3.5 11.0 -3.2 11.5
pin G3 metal2 -3.5 -8.0 -3.2 -7.5
pin VSS metal1 -6.115 -3.0 -5.885 3.0
pin VDD metal2 3.5 11.0 4.5 11.5
finish ostack

# ---- fls ---------------------------------------------------------------------
start fls

# Lay drain and source tracks below, gate tracks above
# NS1 and NS2 float whenever their set device is off, so their short tracks
# lie beside VSS, away from GPBB, which jumps with CB at every lift.
set x1 -1.5
set x2 48.5
set k 0
foreach net {CT CB GPB GPBB VSS} { track $net [expr {-8.0 - 0.9 * $k}] $x1 $x2; incr k }
foreach net {NS1 NS2} { track $net [expr {-8.0 - 0.9 * $k}] 35.5 47.5; incr k }
set k 0
foreach net {GPBB_G GPB_G CB_G VDD} { track $net [expr {8.0 + 0.9 * $k}] $x1 $x2; incr k }
# SETON and SETOFF run only over their own set device, so neither one's edge
# reaches the other. SETOFF's rise once lifted SETON 0.17 V above VDD.
track SETON [expr {8.0 + 0.9 * $k}] 38.5 41.5
track SETOFF [expr {8.0 + 0.9 * ($k + 1)}] 44.5 47.5

# Draw the latch PMOS
mos XMLP1 $pmos 2.0 0 6 0.5 1
mos XMLP2 $pmos 5.0 0 1 1 1
ring nwell 0.0 -4.5 7.5 4.5
sd XMLP1 0 GPB
sd XMLP1 1 CT
gate XMLP1 GPBB_G
sd XMLP2 0 GPBB
sd XMLP2 1 CT
gate XMLP2 GPB_G
tie CT 6.8 -4.5

# Isolate the latch NMOS and clamps
ring dnwell 13.0 -5.2 26.3 5.2
rect pwell 14.5 -3.7 24.8 3.7
ring psub 15.0 -3.2 24.3 3.2
mos XMLN1 $nmos 16.5 0 2 0.5 1
mos XMLN2 $nmos 18.5 0 2 0.5 1
mos XMK1 $nmos 20.5 0 1 0.5 1
mos XMK2 $nmos 22.5 0 1 0.5 1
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
tie CT 14.0 -5.23
tie CB 23.7 -3.2

# Join gate tracks to their nets
foreach {net gnet x} {GPB GPB_G 9.0 GPBB GPBB_G 10.0 CB CB_G 11.0} {
  set y1 $tracky($net)
  set y2 $tracky($gnet)
  rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.19}] [expr {$x + 0.13}] [expr {$y2 + 0.19}]
  via2 $x $y1
  via2 $x $y2
}

# Draw the set and reset
mos XMC1 $nmos 37.0 0 8 0.5 1
mos XMS1 $nmos 40.0 0 6 0.5 1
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

# Run the GPB leak resistor above the gate tracks
# Eight 44 um segments in series, GPB's end nearest the tracks
set cx 23.5
set cy 17.0
device XRLK sky130_fd_pr__res_high_po_0p35 $cx $cy l 44 nx 8 guard 0 rotate 90
for {set i 0} {$i < 7} {incr i} {
  set side [expr {$i % 2 ? -1 : 1}]
  set y1 [expr {$cy - 3.03 + 0.83 * $i}]
  set x [expr {$cx + $side * 23.1}]
  rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1.08}]
}
via1 [expr {$cx - 23.1}] [expr {$cy - 2.905}]
to_track GPB_G [expr {$cx - 23.1}] [expr {$cy - 2.905}]
via1 [expr {$cx - 22.3}] [expr {$cy + 2.905}]
to_track CB_G [expr {$cx - 22.3}] [expr {$cy + 2.905}]

# Ring the latch with a p+ guard
ring psub -3.0 -14.8 50.0 22.0
tie VSS 48.0 -14.8

# Label the ports
foreach {net x} {CT -1.0 CB -0.6 GPB -0.2 GPBB 0.2 VSS -1.0 VDD -1.0 SETON 39.0 SETOFF 45.0} {
  set y $tracky($net)
  pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
finish fls

quit -noprompt
