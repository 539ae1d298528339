# Test divider layout

set out build/layout
file mkdir $out
set mim sky130_fd_pr__cap_mim_m3_1
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nmos sky130_fd_pr__nfet_g5v0d10v5
source [file join [file dirname [info script]] procs.tcl]

# Unit pitch, the generator's own, so every unit sees the same neighbours
set px 13.06
set py 11.6

proc col {k} { global px; return [expr {$k * $px}] }
proc row {r} { global py; return [expr {$r * $py}] }

# Place a 10 um unit by its capacitor's centre
proc unit {name k r} {
  global mim
  device $name $mim [expr {[col $k] + 0.73}] [row $r] w 10 l 10
}

# Place a dummy and tie its top plate to its bottom plate
proc dummy {name x y w l} {
  global mim
  device $name $mim $x $y w $w l $l
  set hy [expr {$l / 2.0 - 0.195}]
  rect metal4 [expr {$x + $w / 2.0 - 0.925}] [expr {$y - $hy}] [expr {$x + $w / 2.0 + 0.43}] [expr {$y + $hy}]
}

# Wire the tops of one half of the array
# Column a holds the lower Ct, whose top is the midpoint and whose bottom is
# the tap net, and column b the upper one. The midpoint bar cuts the tap net
# in two, so a metal5 jumper joins the two parts over it.
proc half {a b} {
  set xa [col $a]
  set xb [col $b]
  set y0 [row 0]
  set y1 [row 1]
  set y2 [row 2]
  set y3 [row 3]

  # Bridge the stacked Cb tops
  rect metal4 [expr {$xa - 2}] [expr {$y2 + 4.805}] [expr {$xa + 2}] [expr {$y3 - 4.805}]
  rect metal4 [expr {$xb - 2}] [expr {$y0 + 4.805}] [expr {$xb + 2}] [expr {$y1 - 4.805}]

  # Join the lower Ct's bottom plate to its neighbour's top
  rect metal4 [expr {$xa + 6.16}] [expr {$y1 - 4.805}] [expr {$xb - 4.805}] [expr {$y1 + 4.805}]

  # Join the outer Cb tops along the north and south gaps
  rect metal4 [expr {$xa + 3}] [expr {$y3 + 4.805}] [expr {$xa + 4}] [expr {$y3 + 6.1}]
  rect metal4 [expr {$xb - 4}] [expr {$y3 + 4.805}] [expr {$xb - 3}] [expr {$y3 + 6.1}]
  rect metal4 [expr {$xa + 3}] [expr {$y3 + 5.5}] [expr {$xb - 3}] [expr {$y3 + 6.1}]
  rect metal4 [expr {$xa + 3}] [expr {$y0 - 6.1}] [expr {$xa + 4}] [expr {$y0 - 4.805}]
  rect metal4 [expr {$xa + 3}] [expr {$y0 - 6.1}] [expr {$xb - 5.31}] [expr {$y0 - 5.5}]

  # Jump the tap net over the midpoint bar
  # A via4 over the capacitor contact breaks it, so both ends land on
  # bridges, and the jumper runs down the channel clear of the upper Ct.
  setbox [expr {$xa - 0.59}] [expr {$y2 + 5.21}] [expr {$xa + 0.59}] [expr {$y2 + 6.39}]
  sky130::via4_draw
  setbox [expr {$xa + 6.85}] [expr {$y1 - 0.59}] [expr {$xa + 8.03}] [expr {$y1 + 0.59}]
  sky130::via4_draw
  rect metal5 [expr {$xa - 0.71}] [expr {$y2 + 5.0}] [expr {$xa + 8.23}] [expr {$y2 + 6.6}]
  rect metal5 [expr {$xa + 6.63}] [expr {$y1 - 0.71}] [expr {$xa + 8.23}] [expr {$y2 + 6.6}]

  # Join the Ct tops across the gap between rows 1 and 2
  rect metal4 [expr {$xa + 1}] [expr {$y1 + 4.805}] [expr {$xa + 4.805}] [expr {$y1 + 5.5}]
  rect metal4 [expr {$xa + 1}] [expr {$y1 + 5.5}] [expr {$xb - 1}] [expr {$y1 + 6.1}]
  rect metal4 [expr {$xb - 4.805}] [expr {$y1 + 6.1}] [expr {$xb - 1}] [expr {$y1 + 6.795}]

  # Take the midpoint out west of the lower Ct
  rect metal4 [expr {$xa - 5.91}] [expr {$y1 - 4.805}] [expr {$xa - 4.805}] [expr {$y1 + 4.805}]
}

# The cell is drawn with OUT to the east and mirrored at the end.
start tdiv

# ---- capacitor array -------------------------------------------------------

# Place the divider: Ct1 and Ct2 on a diagonal about the Cb centroid
foreach {name k r} {XCB1 2 3  XCB2 2 2  XCT2 2 1  XCB3 2 0  XCB4 3 3  XCT1 3 2  XCB5 3 1  XCB6 3 0} {
  unit $name $k $r
}

# Place the replica beside it in the same pattern
foreach {name k r} {XRB1 0 3  XRB2 0 2  XRT2 0 1  XRB3 0 0  XRB4 1 3  XRT1 1 2  XRB5 1 1  XRB6 1 0} {
  unit $name $k $r
}

# Ring the array with narrow dummies
# Each dummy puts a capacitor edge exactly where a full unit would, so every
# active unit sees the same surroundings in less than half the area.
set west -9.33
set east 49.97
set south -8.6
set north 43.4
set i 1
for {set r 0} {$r < 4} {incr r} {
  dummy XD$i $west [row $r] 4 10; incr i
  dummy XD$i $east [row $r] 4 10; incr i
}
for {set k 0} {$k < 4} {incr k} {
  dummy XD$i [expr {[col $k] + 0.73}] $south 10 4; incr i
  dummy XD$i [expr {[col $k] + 0.73}] $north 10 4; incr i
}
foreach {x y} [list $west $south $east $south $west $north $east $north] {
  dummy XD$i $x $y 4 4; incr i
}

# Join every VSS bottom plate in one metal3 plane
# The plane is cut back 1.2 um round the three bottom plates that are not VSS.
rect metal3 -12.26 -10.8 52.9 45.6
foreach {k r} {3 2  2 1  0 1} {
  setbox [expr {[col $k] - 6.4}] [expr {[row $r] - 6.4}] [expr {[col $k] + 7.86}] [expr {[row $r] + 6.4}]
  erase metal3
}

# Wire the divider, then the replica
half 2 3
half 0 1

# Take OUT east from Ct1's bottom plate, between two dummies
set yout [expr {[row 2] + 5.8}]
rect metal4 [expr {[col 3] + 6.16}] [expr {[row 2] + 5.14}] [expr {[col 3] + 6.64}] [expr {$yout + 0.3}]
rect metal4 [expr {[col 3] + 6.16}] [expr {$yout - 0.3}] 53.3 [expr {$yout + 0.3}]

# ---- descents --------------------------------------------------------------

# Bring rmid, REFS, mid and TAP down their channels
# REFS and TAP run beside their own Cb tops. Each midpoint has a VSS strip
# on its far side, so neither one faces the other half.
foreach {net k yend} [list rmid 0 -12.8 REFS 1 -26.3 mid 2 -13.1 TAP 3 -26.3] {
  set x [expr {[col $k] - 5.61}]
  set ytop [expr {$net eq "REFS" || $net eq "TAP" ? [row 1] : [row 1] - 4.805}]
  rect metal4 [expr {$x - 0.3}] $yend [expr {$x + 0.3}] $ytop
  set xdesc($net) $x
}

# ---- switches --------------------------------------------------------------

# Lay the tracks
# DIV_RST crosses the REFS descent and stops 0.27 um short of TAP's, which
# leaves its edge about as much coupling to either input (0.15 and 0.17 fF).
set xr $xdesc(REFS)
set xt $xdesc(TAP)
track rmid -12.6 [expr {$xdesc(rmid) - 0.3}] 17.71
track DIV_RST -19.3 2.8 33.0
track VREF -25.2 4.6 20.05
track REFS -26.1 [expr {$xr - 0.3}] 19.21
track TAP -26.1 21.81 [expr {$xt + 0.3}]
foreach {net y} {rmid -12.6 REFS -26.1 TAP -26.1} {
  via3 [expr {$xdesc($net) - 0.2}] [expr {$y - 0.2}] [expr {$xdesc($net) + 0.2}] [expr {$y + 0.2}]
}

# Draw the reset pair in its p+ guard
mos XMR $nmos 17.905 -16.0 0.42 0.5 1
mos XMM $nmos 20.905 -16.0 0.42 0.5 1
ring psub 15.9 -18.0 22.9 -14.0
sd XMR 0 rmid
via1 18.3 -16.0
rect metal2 18.17 -18.13 18.43 -15.87
via1 18.3 -18.0
rect metal1 21.3 -16.1 22.9 -15.9

# Drop mid onto its drain
set x $xdesc(mid)
via3 [expr {$x - 0.2}] -13.1 [expr {$x + 0.2}] -12.7
rect metal3 [expr {$x - 0.2}] -13.64 [expr {$x + 0.2}] -12.7
via2 $x -13.5
via1 $x -16.0
rect metal2 [expr {$x - 0.13}] -16.13 [expr {$x + 0.13}] -13.37

# Join the reset gates below the pair
rect metal1 16.57 -16.6 21.135 -16.37
rect metal1 16.57 -17.2 16.83 -16.37
via1 16.7 -17.07
to_track DIV_RST 16.7 -17.07

# Tie the reset guard to the plane
via1 22.8 -14.0
rect metal2 22.67 -14.13 22.93 -12.96
via2 22.8 -13.1
rect metal3 22.3 -13.3 23.3 -10.8

# Draw the sampling pair in its p+ guard
# The gate is contacted above only, which moves the diffusion down to -22.5.
set xs 19.43
set xm 22.43
mos XMS $nlvt $xs -22.345 0.42 0.15 1 botc 0
mos XMT $nlvt $xm -22.345 0.42 0.15 1 botc 0
set ys $dev(XMS,y)
thin_ring psub 15.9 -24.0 24.2 -21.0
rect metal1 15.785 -21.0 16.015 -18.0
gate XMS DIV_RST
gate XMT DIV_RST

# Take each strip out beside its diffusion
# Vias on both strips of a 0.15 um device leave their metal1 0.08 um apart.
foreach {name side net} {XMS -1 REFS XMS 1 VREF XMT -1 TAP} {
  set x [expr {$dev($name,x) + $side * 0.42}]
  via1 $x $ys
  set pin($net) $x
}
rect metal1 [expr {$xm + 0.22}] [expr {$ys - 0.1}] 24.2 [expr {$ys + 0.1}]
to_track VREF $pin(VREF) $ys
foreach net {REFS TAP} {
  rect metal2 [expr {$pin($net) - 0.13}] -28.0 [expr {$pin($net) + 0.13}] [expr {$ys + 0.13}]
  via2 $pin($net) $tracky($net)
}

# Shield REFS and TAP down to the edge
set xshield [list [expr {$pin(REFS) - 1.5}] [expr {($pin(REFS) + $pin(TAP)) / 2}] [expr {$pin(TAP) + 1.5}]]
foreach x $xshield {
  via1 $x -24.0
  rect metal2 [expr {$x - 0.13}] -28.0 [expr {$x + 0.13}] -23.87
}

# ---- ports -----------------------------------------------------------------

# Label the ports
pin OUT metal4 52.9 [expr {$yout - 0.3}] 53.3 [expr {$yout + 0.3}]
pin REFS metal2 [expr {$pin(REFS) - 0.13}] -28.0 [expr {$pin(REFS) + 0.13}] -27.6
pin TAP metal2 [expr {$pin(TAP) - 0.13}] -28.0 [expr {$pin(TAP) + 0.13}] -27.6
set x [lindex $xshield 0]
pin VSS metal2 [expr {$x - 0.13}] -28.0 [expr {$x + 0.13}] -27.6
rect metal3 4.6 -28.0 5.0 -25.2
pin VREF metal3 4.6 -28.0 5.0 -27.6
rect metal3 2.8 -28.0 3.2 -19.3
pin DIV_RST metal3 2.8 -28.0 3.2 -27.6
pin VDD_LV metal3 0.8 -28.0 1.2 -26.8

# Mirror the cell so OUT leaves on the west, toward the core
setbox -13.0 -28.0 53.3 45.6
select area
sideways
select clear
finish tdiv

quit -noprompt
