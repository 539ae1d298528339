# Design failures

Each entry gives the case that failed, its cause and the fix. Figures are from
schematic runs of the named bench with `signoff sim`.

## Well switch shorts VDD to OUT in the ground phase

The plan gated MWb (OUT to NW) from the latch's complement GPBB. In the ground
phase OUT, CT and CB are at 0 V, so the latch has no supply and GPBB sits near
0 V while MWa holds NW at VDD. MWb then conducts from NW to OUT, and the stack
carries a DC current for the whole phase. MWb's gate is now a node of its own
(GW) in the boot block: a PMOS holds it at VDD while SETON is high, and it is
passed to CB only through the doubled phase. The idle bench covers it with the
row ground_no_path.

## MWb gate overstress at the end of the doubled phase

Stress bench, tt, 5.0 V: with GW following CB down when M1 turns on, CT falls
by VDD in well under a nanosecond and NW lagged behind it through a 10 um MWb.
MWb saw 5.91 V from gate to NW. MWb was widened to 40 um, so NW follows CT
closely, and the figure moved to 5.70 V in another block.

## NW pulled to an empty OUT in a doubled phase without supply

Stress bench, tt, 5.0 V: in the doubled-without-supply sequence, Cf is empty
and OUT starts at 0 V. GW followed CB to 0 V at the start of the phase and MWb
tied NW to OUT, so MPa's source forward-biased into NW by 1.2 V. The pull-down
path of GW now passes through an NMOS gated by GPB, which reaches CT only when
the latch has been flipped by a charged Cf. The pull-up path to CB is gated by
G2B, so it is on only while M2 is on and opens before CB falls.

## Well switch fights the supply switch at an empty lift

Stress bench, tt, 5.0 V, after the fix above: the PMOS that lets GW follow CB
up (gate G2B) still went straight to CB. At the start of a doubled phase
without supply it pulled GW from VDD towards CB at 0 V while MWa was still on,
so VDD reached OUT through MWa, NW and MWb, and NW sagged to 4.2 V (MPa's source
0.78 V forward into NW). That PMOS now reaches CB through the GPB-gated NMOS as
well, so GW stays at VDD until the latch has flipped.

## Drive-path nodes overshoot the rails

Stress bench, tt, 5.0 V: the gate figure was 5.72 V, on small nodes in nov and
in the level shifters rather than in the core. The sense chains in nov end in
long-channel stages that hold their nodes weakly, and those nodes drove stacked
gates whose sources swing by VDD, so the stack coupled them up to 0.7 V past a
rail. In the shifters the wide pull-down dumped its channel charge into X, which
nothing held while it turned off. Each sensed gate now passes through two
minimum inverters, the longest delay stages have a shorter channel and a small
MOS load, X has a keeper gated by Y, and M4's gate has about 0.1 pF of MOS
capacitance against the lift's kick. The figure is 5.37 to 5.41 V over the four
corners.

## Trapezoidal ringing in the stress bench

Stress bench, tt, 5.0 V: SETON's inverter output alternated in sign from one
time step to the next after each edge, a 0.3 V ringing that the gate figure
picked up. This is the trapezoidal rule's ringing on a stiff node, not the
circuit. The top benches (pulse, stress, trip, idle) now integrate with Gear.

## Comparator never decides

Comparator block bench, tt: the first cut's 10 uA tail left the latch without
enough headroom for inputs near ground, and no input pair gave a decision within
9.5 ns at any common mode, so the bench printed nothing and the trip bench
printed a trip for only a few samples. Three faults were found on the way to a
working comparator:

- With the latch PMOS wells on the tail, the tail's rise coupled both outputs up
  to 0.4 V through the drain junctions before the input pair acted. The latch
  PMOS now sit in wells tied to their sources.
- Both outputs rise together to about 0.75 V before the latch splits them, so
  NMOS readers set and reset the output latch together. The readers are now
  inverters that switch near 1.1 V.
- With a strong tail the pair's drains reached the latch's threshold almost at
  once, so the latch's own mismatch set the result (15 to 19 mV sigma). A MOS
  capacitor on each drain makes the pair integrate first (about 6 mV sigma at a
  0.3 V input).

## Comparator offset against the supply screen (first design)

Trip bench, every corner, 20 mismatch samples: the supply screen's trip error
spans -3.8 to +4.2 %, against +-3 %, and the ground screen misses at ss_cold.
The comparator alone (10 mismatch draws) has about 4 mV sigma at a 0.3 V input
and 6 mV at 0.05 V. A 40 um2 input pair cut it to 1.6 mV only at 0.65 V, a
larger NMOS latch changed it little, and larger latch PMOS stopped the latch
regenerating within the strobe. The comparator was redesigned with a
preamplifier and output offset storage (see "Comparator, second design").

## Cf over the MIM range (out of reach after four attempts)

Stress bench, 5.0 V: Cf ends 2 to 4 mV over the MIM's 5.0 V range after the
supply phase, because MPa's channel charge splits between VDD and MID as
GPAB rises and reaches Cf through MPb. Once the latch set firmly after a
doubled phase (see below), the third-level pulse gave the worst case, 5.024
to 5.028 V: the motional arm, rung up by the doubled phase, drives current
back through the charging chain, so Cf sits about 12 mV above VDD before
MPa's turn-off adds its share.

1. A weaker GPAB pull-up (3 um to 1.2 um) brought the tt figure to 5.0017 V,
   but GPAB was then held too weakly through the lift and MPa's gate reached
   5.70 V. Reverted.
2. A 10 to 30 um dummy PMOS on MID, its gate driven by an inverter of GPAB,
   took the charge back, but its gate then sat at VSS through the doubled
   phase while its well (NW) followed OUT to 9.4 V. Reverted.
3. The dummy (50 um, half of MPa) driven by a NAND of GPAB and G1 kept its
   gate at VDD through the doubled phase and brought the schematic to 4.997
   to 4.999 V at every corner. It gives the charge back when M1 turns off,
   with MID already cut from CT, and that lifted MID 0.97 V above NW before
   the lift (stress bench, tt, test-mode pulse). Reverted, with its layout.

The fourth attempt is below. Each attempt has a record of its own in
`doc/attempts/` (mim_stress_1.md to mim_stress_4.md), which the row's
out_of_reach names.

## Reversed Cf after a doubled phase without supply (fixed)

Stress bench, 5.0 V, every corner: a doubled phase without a supply phase first
left Cf reversed by about 0.6 V, and on the next fall GPB's p+ drain in the
latch's n-well (at CT) forward-biased by 1.09 to 1.19 V. nov now senses OUT
through an NMOS with its gate at VDD and allows the lift only while OUT reads
above about VDD/2, so such a request leaves the pulser off. The stress bench's
doubled requests after a ground phase and after a 2 ns I1 keep OUT below
0.035 V, and a 2 ns off gap between I1 and I2 still doubles.

## Cascode source coupled to GPBB in the drawn latch

Stress bench, tt, 5.0 V, with fls extracted: the set device XMS1 saw 6.59 V
from gate to source. Its source (NS1, between it and the cascode) ran on a
50 um metal3 track beside GPBB's, 4.3 fF apart, and floats while SETON is low,
so the lift of GPBB with CB carried it to 6.57 V. In the schematic it stayed
near 4 V. NS1 and NS2 now run on short tracks beside VSS (0.13 fF to GPBB),
and the figure fell to 5.50 V, now set by the reset cascode as GPBB is
clamped a threshold below CB in the ground phase.

## Delays made from long channels

A long MOS channel used as a delay resistor, its gate tied to a rail, moved its
channel charge onto the slow node at once and put it about 0.8 V past VDD
(5.84 V gate figure). A current-starved stage with its switch at the rail left
an inner node floating, kicked 0.5 V above VDD. Both were replaced by poly
resistors into MOS loads. Delay loads tied to VSS let the held doubled request
power up high and keep SETON low during the ramp; they are now tied to VDD.

## Latch high side stranded when CT collapses to CB

With Cf empty in ground and off, CT sits at CB and the latch has no supply.
GPBB was left a threshold above CT (0.83 V into the n-well on the two-level
fall). SETOFF is now held in ground, and in off while OUT reads low, so both
latch nodes sit at CB. MPa waits for SETOFF to drop, and GPAB falls softly
(a 1 ns fall kicked GPB 0.69 V above CT at ground to supply).

## Latch not set after a doubled phase

Stress bench, third-level pulse: with SETON high after the doubled phase, CT
at VDD and GPBB at CB, the current-limited set device (2 um by 1 um) could
pull GPB only to 3.4 V against the latch PMOS, so MPb stayed half on and OUT
sat near 0.96 VDD. No row watched the third level. The set device is now
6 um by 0.5 um behind an 8 um cascode, and GPB reaches CB.

## Forward bias found once every junction was watched

With n+ into the isolated p-well and CB into its deep n-well added to the
scan, and the stress bench ramping VDD in 10 us, the figure stood at 0.41 to
0.58 V. The cases, with their fixes:

- During the ramp NW follows VDD through its resistor, and MPb's gate-to-bulk
  capacitance carried GPB to about two thirds of NW with CT still at 0
  (0.50 to 0.57 V). A 2 Mohm poly resistor from GPB to CB holds it.
- MPb's turn-off kicked MID 0.34 V above NW just before the lift. A 10 um
  PMOS gated by GW now holds MID at VDD from the latch's flip until CB lifts.
- GX floated 0.28 to 0.32 V below CB after each fall. A small NMOS gated by
  SETON now holds it at CB.
- Inner nodes of the decoder's PMOS stacks were kicked up to 0.44 V above
  VDD_LV. The decoder is now built from inverters and NANDs only.
- The first comparator's latch PMOS drain went 0.39 to 0.41 V above its well
  at the strobe; the preamplified comparator has no such case.

Two cases remain (see `signoff/pending`). On every fall GPB lags CT while M1
drops CB and CT by VDD in about 0.5 ns (0.38 to 0.39 V, extracted). A slower
M1 turn-on cut it to 0.29 V on the schematic but stretched the extracted fall
at ss_hot to 12.15 ns against 12 ns, so it was reverted; a wider latch PMOS
(4 to 6 um) helped only a little. After a doubled phase NW stays with CT,
which holds Cf's drooped voltage, until SETON returns NW to VDD, so VDD
forward-biases into NW by the droop (0.29 to 0.37 V, extracted).

A third attempt on the fall case put a thick-oxide MOS capacitor from GPB to
CT (gate on GPB, body and diffusions at CT, 10 by 2 um and 20 by 4 um). On
the pulse bench at tt (schematic) GPB's excess over CT fell only from 0.261 V
to 0.256 and 0.250 V, so it was not kept. The waveforms show why: most of
GPB's load is MPb's 100 um gate over the switched n-well, and NW itself lags
OUT by 0.16 V through MWb while M1 drops CB, so GPB is dragged with NW rather
than left behind on a fixed node. The fourth attempt, a wider MWb, is
below. Each attempt has a record of its own in `doc/attempts/`
(well_forward_1.md to well_forward_4.md), which the row's out_of_reach
names.

## Comparator, second design

- SR NANDs on the StrongARM outputs loaded them unequally by the latch's
  state and favoured repeating the last decision by about 3 mV. Matched
  reader inverters now drive a NOR latch.
- A standard-threshold NMOS passing 0.66 V from a 1.62 V gate left REFS 4 to
  5 mV short of VREF at ss_cold (trip_doubled_hv at -4.8 %). The divider's
  sampling switch and its copy are now low-threshold.
- At 16 um the preamplifier pair's gate charge moved the trip by about 12 mV
  at ff_hot and 0.66 V; 8 um halves it.
- A load drop that grows with VDD_LV pushed the pair into triode at ff_hot
  with 0 V inputs (gain 0.8); shorter loads give a gain of 2 to 3.5, short
  of the plan's 10.
- The stored offset was 2.3 to 2.5 mV sigma at tt (comparator bench, 20
  samples) against 1.5 mV. Two causes were found. The latch's own offset,
  divided only by the preamplifier's gain of 2 to 3.5, dominated what storage
  leaves: a 16 by 1 um input pair (from 8 by 0.5) took the sigma to 1.2 to
  1.3 mV, while wider regeneration devices changed nothing. The storage
  switches were standard PMOS passing vb (1.0 V) from a 1.62 V gate, barely
  on at ss_cold, so c1 and c2 had not settled at the end of AZ: in the first
  test cycle after EN, ss_cold sample 9 decided wrongly at 15 % below the
  setting and the trip count put the supply screen at -3.81 %. Low-threshold
  switches took the sigma to 0.72 and 0.83 mV at 0.03 and 0.66 V (tt) and
  every trip error to -1.82 to +0.43 % (trip bench, 20 samples at each corner
  and at 5.0 V, schematic). Larger storage capacitors (0.24 pF) settled too
  slowly behind the loads and left no valid search.
- Rerunning a sample's deck by hand gave another answer (-1.07 % for that
  sample) because signoff runs ngspice with HSPICE compatibility (`set
  ngbehavior=hsa`), which a bare `ngspice -b run.sp` lacks. With it the
  rerun repeats the sign-off's figure exactly.
- ngspice's `.noise` fails after `save` in a control block; the bench deletes
  all vectors first and runs it after the transients.

## Layout

- A single MOS finger with one row of gate contacts is drawn with its
  diffusion 0.155 um off the origin, and the generator drew broken contacts
  unless its check procedure ran first. The script always runs it.
- A lone p+ guard ring failed hvi.1 until its diffusion was widened to
  0.6 um; n+ rings in an n-well must not be widened (diff/tap.19).
- Metal1 0.05 um from a gate pad, and a tie via 0.1 um from a ring's metal,
  failed met1.2; the pad was dropped and the tie moved.

## Comparator latch stuck between states after power-up

Idle bench, off state after power-up: 94.7 uA at ff_hot and 41 uA at tt,
70 C, all of it from VDD_LV into the comparator. No strobe had come since
power-up, and the two NOR halves of the output latch sat balanced, both
conducting, with the output buffer between rails. At 27 C the latch fell to
one side within the bench's time, so the row passed at tt. An NMOS gated by
EN's inverse now clears the latch while EN is low, which also gives CMP_OUT
low in imaging; the off state now draws 0.33 uA at ff_hot.

## Operating point of the high-sheet poly resistor

Pulse bench, ss_cold, 40 mismatch samples: 12 runs stopped with "out of
range for ^" in the resistor body of the GPB leak resistor, drawn in eight
segments of res_xhigh_po. That model's body resistance depends on its own
voltage and on the substrate through powers and tanh, and Newton's first
steps at the operating point gave it a node at 1e157 V in some samples (the
same deck rerun alone passed). The leak resistor is now res_high_po, a
plain sheet model, at 0.4 Mohm; 16 samples at ss_cold ran clean.

## Cf's edge fringe in the extracted core

With boot extracted, energy at tt rose to 0.605 nJ against 0.6 nJ. Magic
extracts 73 fF of plate-edge fringe per MIM unit, which the area-only MIM
model leaves out, so Cf was 4.7 % over 20 pF. The units are now 26.5 um
instead of 27.8 um long, which puts Cf back near 20 pF (19.1 pF of area and about 0.9 pF of fringe), and the energy at tt is 0.586 nJ (pulse bench, extracted core).


## First test frame after EN: comparator undecided

In the whole-circuit test-mode run at ss_hot and ss_cold the first frame's
supply flag read fail on a good part (OUT at 0.9906 VDD at the strobe,
against the 0.95 VDD setting). The first CMP_AZ after CMP_EN rose connected
c1 and c2, left at about 0.35 V since power-up, to the latch bias vb, which
fed them 2.5 uA and sagged from 0.98 V to 0.66 to 0.72 V for the whole AZ.
The offset was stored with the latch's input pair nearly off, so it did not
decide within its one-period strobe and CMP_OUT stayed cleared. The bias
now runs at 10 uA while EN is high; the same run then read three passes at
both corners. A stuck-low comparator still passes the ground screen, whose
flag is the inverted CMP_OUT, but it fails the other two, so the part is
rejected.

## Offset stored before the tester moved VREF

The sequencer first stored the comparator's offset inside DIV_RST and only
then waited for the tester's pacing edge, during which the tester moves VREF
to the next screen's setting. The offset was thus stored at the previous
reference's common mode. The order is now: DIV_RST four periods after S3,
the pacing edge, then ten periods of CMP_AZ, then DIV_RST falls and S1
rises two periods later. The sequencer bench checks that CMP_AZ rises only
after the pacing edge.

## Test pulses paced too closely

With the tester pacing each test pulse as early as the sequencer allows
(about 230 ns apart, two periods of the CMUT's motional arm), the arm's ring
from one pulse built up into the next, and the doubled level at its strobe
fell to 1.708 to 1.764 VDD at tt, at the 1.75 VDD setting. The test-mode run
paces the pulses 2.5 us apart, as the pulse bench does, and the datasheet
asks the tester for the same spacing.

## OUT released while the CMUT rings

With all pins low after the last ground phase, OUT floats on Cf + Ctop
(about 23 pF) while the bench CMUT's motional arm still rings. Its charge
then swings OUT below VSS by up to 2 q_arm / (Cf + Ctop + Cm): one pulse at
5.0 V released after 80 ns of ground took OUT to -0.46 V and four cycles to
-0.71 V (release benches with no hold, tt), forward-biasing every junction
on OUT. Grounding OUT longer does not damp the arm faster, and a release
resistor small enough to help would load the receive path. The cure is a
ground hold before the release: 0.7 us after one pulse and 2.0 us after a
four-cycle burst, against the least of 0.55 and 1.58 us found at ff_hot,
where the smaller Cf gives the largest swing. The test sequencer used to
drop S3 five periods into its last ground phase; it now holds S3 until TE
falls.

## SETON kicked above VDD on the fall

The worst gate at 5.0 V, 5.434 to 5.443 V at every corner, was XMGK in boot
(gate on SETON, drain and body at CB). SETON rose to 5.27 V on the fall at
ss_hot while CB dipped to -0.18 V. In the extracted boot, SETON ran beside
GW (9.1 fF) and SETONB (10.1 fF), and GW rises by VDD just after SETON,
held only by a 1 um PMOS in nov. Moving that one coupling capacitor to VSS
in the extracted netlist took the figure to 5.288 V, which confirmed the
cause. The fixes, each from a stress run at 5.0 V, extracted core:

- SETON outermost in boot alone left 5.347 V, because SETOFF's track in
  fls (4.2 fF) still lifted SETON by 0.17 V. SETON and SETOFF now run only
  over their own set devices in fls, and the SETON driver in nov is 2 and
  1 um.
- Trimming GW's long track raised GPB's lag on the fall from 0.399 to
  0.420 V, because that track beside GPB helps GPB down with CT. GW keeps
  its full length.
- With SETON no longer pulling GW up, GW rose later and the forward bias at
  ff_hot rose from 0.394 to 0.433 V. XMGU, which lifts GW, went from 2 to
  4 um and restored it.
- PMOS gate loads to VDD on the stack nodes of nov's NAND gates raised the
  figure to 5.34 V, because a node that dips below VSS then puts VDD plus
  the dip across that load's oxide. NMOS loads are used instead.
- Reordering the NAND stacks in nov moved the floating-node stress off them,
  but the new top gate's edges kicked GPAB_PRE 0.21 V over VDD. Wider
  pull-ups did not help (5.223 V), since their own gates kick the node; a
  1 by 1 um gate load did.

What remained above 5.2 V was the stress bench's own release: each case
released OUT 30 ns into ground, OUT then rang to -0.20 to -0.24 V, and every
gate held at VDD on OUT (the OUT sense, M4, MWb) saw VDD plus that swing
(5.204 to 5.240 V). That release breaks the ground hold that the datasheet
now asks for, and the release benches cover it, so each stress case now ends
with the 0.7 us hold. The gate figure is then 5.187 to 5.198 V. The hold
also changes how much of one case's ring is left when the next case starts
a microsecond later, and the MIM figure at the end of the third-level pulse
moved from 5.0282 to 5.0312 V at ff_hot.

## Fall from the doubled level

The fall was 11.11 ns at ss_hot (extracted) against 12 ns, with 10 ns as the
aim. The three stages in nov that sense G1 high used 1.5 um channels; at
minimum length SETON and then M3 follow M1 about 1.2 ns sooner, and the fall
is 9.47 ns at ss_hot (9.55 ns worst of 40 mismatch samples), with CB's dip
unchanged at 0.183 V, since SETON still rises after CB has settled. The
firmer SETON driver alone gave 10.66 ns. Not kept: a G3 driver of 4 um
instead of 2 (10.49 ns), and M3 and M4 of 60 um each (9.79 ns, but CB's dip
grew from 0.139 to 0.163 V at 4.0 V, which would take XMGK past 5.2 V).

## Cf over the MIM range: fourth attempt

The analysis splits the excess at ff_hot into the arm's return current
through the chain (about 12.6 mV) and MPa's turn-off charge with the gap
before M3 turns on (about 14.3 mV, of which the 0.4 ns gap is about 3 mV).
MPb doubled to 200 um attacks the first term without adding to MPa's charge:
Cf before MPa turns off fell from 5.0119 to 5.0093 V, but the wider MPb
passed more of MPa's turn-off charge on to Cf (14.3 to 16.9 mV), so the
figure moved only from 5.0282 to 5.0270 V, and GPB's lag on the fall rose
from 0.386 to 0.418 V. Not kept. No single change in this topology removes
28 mV, so the row stands as out of reach with its four attempts.

## Forward bias: fourth attempt

MWb went from 40 to 80 um (drawn), so NW follows OUT down faster on the
fall. GPB's lag over CT fell by 10 to 15 mV to 0.367 to 0.384 V, and VDD
into NW after a doubled phase from 0.340 to 0.336 V at ff_hot. Energy at tt
rose from 0.5851 to 0.5867 nJ and the peak fell from 1.867 to 1.864 VDD.
Kept, but the row is still missed. At ff_hot the comparator's latch drain at
the strobe (0.371 V) is nearly as high, and no change to the core reaches
it, so the row stands as out of reach with its four attempts.

## Supply strobe slipped under 0.99 at ss_hot

After the margins work the test-mode supply screen read 0.98956 x VDD at
ss_hot against 0.99 (it was 0.9907). Cause: the hold loads added to nov
(the gate load on G3_PRE and the held GPAB stack and READY_S_B nodes) slowed
the ground-to-supply chain, S1 to REQ_G to G3_PRE to G3 to SETOFF to
READY_S_B to GPAB to MPa: G3_PRE rose 0.39 ns later and GPAB_PRE 0.58 ns
later, and OUT crossed mid-rise 0.51 ns later, so it had less time to settle
before the strobe. Reverting the wider MWb, the minimum-length G1 sense or
the sequencer change moved nothing; reverting the nov loads gave 0.99086.
Tried (strobe at ss_hot, schematic nov, extracted core): XPG1 0.42 to 0.84
um, 0.99022; that and the G3 pull-down XNGB1 1 to 2 um, 0.99080; XPG1 and
a GPAB stack of 1.5 um, 0.99031; all three, 0.99088. The second was the
smallest change that met the row, but the faster G3 fall kicked READY_N2,
a stack node of XNX3, and its gate figure rose to 5.207 V at tt. Fix: XPG1
0.84 um and XNGB1 2 um, and gate loads (nfet 2/1 um) on READY_N1 and
READY_N2 as already on GPAB's stack. Strobe 0.99080 at ss_hot, worst gate
5.198 V (ff_hot), fall 9.52 ns at ss_hot, from `signoff sim` of the stress,
test-mode and pulse benches at each corner without mismatch samples.

## Drawn comparator's offset from one-sided routing

First cut of the drawn comparator, comparator bench at tt with 20 samples,
cmp extracted: the stored offset's mean was 2.5 to 4.9 mV at a 0.03 V common
mode against -0.3 mV on the schematic. The strobe (clki) and VDD_LV ran beside
only one side of several mirrored pairs, so c1 and c2, d1 and d2, and the
latch nodes carried unequal coupling. AZ now runs down the axis between the
storage capacitors' bottom plates, clki has one column each side of the axis,
each mirrored pair has tracks of equal length, and the storage-node tracks are
shielded by VSS above and below. The mean moved to -0.8 mV with a sigma of
0.52 mV at 0.03 V and 0.82 mV at 0.66 V (same bench, tdiv from its
schematic).

## Drawn comparator too slow at ss_cold and ss_hot

Decision bench (`cmp_decide`) with cmp extracted: at ss_cold the latch took
13.4 ns from the strobe to CMP_OUT at 1 mV past its trip, against the 10 ns
TCK period after which the sequencer samples CMP_OUT (8.6 ns on the
schematic). The latch inputs rested at vb = 0.83 V, little above the 16 by
1 um input pair's threshold at 0 C and 1.62 V, and each drawn output (o1,
o2) carries about 18 fF of extracted capacitance. XMD, the diode that sets
vb, was narrowed from 1.68 to 0.42 um at 4 um: vb rests near 1.08 V and the
latch decides in 6.1 ns at ss_cold and 9.0 ns at ss_hot (3.0 ns at tt). The
stored offset's mean (no mismatch) moved from -0.8 to about -1.3 mV at tt,
which the tester's k_nom takes up. `signoff/core.toml` runs the
comparator's row at ss_hot too, its slowest corner.

A longer XMD (0.42 by 8 um, in a bias row widened from 25 to 31 um) raised vb
to about 1.15 V and cut ss_hot to 7.8 ns, but in the full sign-off run the
trip rows then failed at ff_hot (the doubled screen at -4.8 %, 20 of 80
samples outside 3 %, the supply screen at -3.8 % in one sample), so it was
not kept.

A first version of the decision bench strobed 1 mV either side of zero
input. The comparator's own trip lies 1.4 mV below zero, so both strobes
gave the same answer and the bench printed no time. The bench now finds the
trip by bisection and strobes 1 mV either side of it.

## Divider's reset line beside TAP alone

Drawn divider, extraction: DIV_RST crossed TAP's descent and not REFS's, which
put 0.27 fF between DIV_RST and TAP against 0.15 fF to REFS, so the reset's
edge moved TAP more than REFS. DIV_RST now stops 0.27 um short of TAP's
descent, which leaves 0.17 and 0.15 fF.

## Supply strobe in test mode at ss_hot: preamplifier too slow

Whole-circuit test mode at ss_hot with the drawn comparator: the supply flag
read fail on a good part in both frames (OUT at 0.9908 VDD at the strobe,
against a 0.95 VDD setting). An earlier reading of this run took it for the
first strobe after CMP_EN alone; saving the comparator's nodes showed
otherwise. Cause: after AZ the pair sees TAP held at ground by the reset
and steers its whole tail into one load; at ss_hot and 4.0 V OUT crosses
0.95 VDD only 6.5 ns before the strobe, and the preamplifier's outputs,
0.42 by 5.2 um triode loads of about 70 kohm on about 0.1 pF, settle with
a 5.6 ns time constant, so d1 - d2 still had the wrong sign (+25 mV at
+12.7 mV input). Fix: loads halved to 2.6 um and the tail doubled to 16 um
(20 uA at tt), same drop and gain, half the time constant; the same run
then gave -19 mV at the strobe and three passes in each frame. Tried on the
way (extracted netlist edited by hand, same run): loads halved alone gave
-12 mV, one third of 5.2 um alone -11 mV (gain near 1).

## Bias too slow for the first AZ after CMP_EN

Decision bench (`cmp_decide`) after the tail was doubled: at ss_hot the
bisected trip ran to the 5 mV end of its search and CMP_OUT read low at
every strobe. The latch inputs sat at 0.80 V, not at vb: pbias, fed 2.5 uA
by the 16 um reference, took 110 ns to settle after EN with the larger tail
mirror on it, longer than the bench's first AZ (EN to the end of AZ in
98 ns; the sequencer allows 140 ns at a 10 ns TCK), so vb was still
rising when the storage switches opened. Fix: the reference shortened to
8 um (about 5 uA) and its mirror widened to 4 um, so pbias settles in about
40 ns; the decision time at ss_hot fell to 5.1 ns.

## Doubled screen at ss_cold, 5.0 V: the always-on input switch

Trip bench with the drawn test channel, ss_cold at VDD 5.0 V and VDD_LV
1.62 V: mismatch sample 4 of 20 put the doubled screen's trip at +4.17 %
against the 3 % limit, the others within -0.57 and +0.43 %. Read strobe by
strobe (nodes saved, run under signoff's own ngspice start-up file, without
which the same deck drew other mismatch and gave +0.43 %): the pair's tail
jumps 0.5 V when TAP rises from ground, couples through M2's gate onto g2,
and XSN, a standard NMOS passing the 0.65 V common mode from a 1.62 V gate
at 0 C, barely conducts, so g2 sat 60 mV above REFS and still 21 mV above it
30 ns later, at the strobe. Fix: the four input switches are low-threshold
NMOS; sample 4 then trips at -0.07 % and all 20 lie within -0.57 and
+0.43 %.

## Storage nodes above VDD_LV at ff_hot

After the tail and the reference were doubled, the trip bench at ff_hot
moved the doubled screen to -2.81 % (sigma 0.61 %). Cause: vb, set by a
0.42 by 4 um diode, sat 0.2 V below VDD_LV at every corner (1.77 V at
ff_hot), and while TAP is held at ground d1 rises by the load drop (0.5 V
at ff_hot), carrying c1 to 2.25 V, above the storage switch's n-well at
1.98 V, so c1 lost charge through XW1 and the stored offset was wrong by
about 60 mV at the latch. Fix: XMD shortened to 2 um, vb now 0.43 to 0.58 V
below VDD_LV (1.18 to 1.40 V), so c1 stays below VDD_LV at every corner.
The latch is slower at the lower common mode (6.0 ns at ss_hot, 5.5 ns at
ss_cold, against 9.5 ns) and the ff_hot doubled trip came back to +2.17 %
for all 20 samples, a systematic shift shared by every corner.

## Pair's channel charge moves k

With the tail at 20 uA the trip bench at tt put every sample of the supply
and doubled screens at +1.175 % (k_nom 0.0744). The comparator's own
crossing (c1 = c2) fell within 0.1 % of TAP = REFS, so the shift lies in
TAP and REFS: M1 turns from fully on to balanced and M2 from off to
balanced when TAP leaves ground, and the pair's larger channel charge at
20 uA leaves TAP lower and REFS higher, by 6.8 of the 7.5 mV trip error at a
0.66 V reference in the comparator bench at tt. Interpolating the
strobes' TAP - REFS at tt (nominal) gives +0.89 % (supply) and +0.98 %
(doubled); the tester's k_nom is now 0.0737, and the trip bench at tt gives
-0.57 to +0.43 % over 20 samples.

## Drawn shifter: slow fall from wiring on X

ls_tb on the first drawn ls_hv, extracted: the shifter's fall delay (IN
falling to OUT falling) went from 1.11 to 1.82 ns at ss_hot and its rise stayed
near 0.6 ns, so the two delays differed by 1.21 ns against the 1.0 ns row. OUT
falls only once X rises through MP1, a 0.42 by 1 um PMOS, and the drawn X
carries 7.4 fF of wiring on top of its gates. MP1's channel went from 1 to
0.5 um, MN1 and MN2 (and the leaker, a third finger of the same device) from 2
to 3 um, so MN1 still overpowers MP1 from 1.62 V at the fs corner, 0 C and
5.0 V, and XNO from 0.5 to 1 um, which lowers OUT's switching point so that the
slow rise of X is met early. The difference is now 0.36 to 0.58 ns over the
four corners, extracted.

## Drawn decoder: minimum-length fingers

The first drawn decode shared diffusion between minimum-length fingers. For
nf above 1 with l under 0.26 um, Magic's generator alternates the gate
contacts between the top and the bottom of the row, while the row router takes
every gate from the top: Magic found 816 metal1 spacing errors and LVS shorted
ports. Every decode device is drawn with one finger.

## Drawn nov over the energy limit (open)

Pulse bench at tt with a first drawn nov extracted (decode and ls_hv from
their schematics): the energy row read 0.6015 nJ, over 0.6, the fall took
8.7 ns instead of 7.1, the three delays spread over 1.8 ns instead of 0.5, and
the stress bench found GPAB_PRE kicked to 5.214 V at 5.0 V. The drawn cell, 90
by 38 um from the row and channel router, carries 0.50 pF of wiring. A drive
bench run with the wiring removed from the extracted netlist gives back the
schematic's energy within 0.7 pJ, so the 15 pJ is wiring, spread over many
nets (REQ_D_HOLD, G1 and SETON carry the most). Splitting nov's supply by
group showed where its own 22 pJ a pulse goes: 6.9 pJ in XDD, whose
twice-minimum output inverter conducts through both devices while its 7 ns RC
node crosses, 7.5 pJ driving G1 and 4.0 pJ driving GPAB. A long-channel first
stage in the delay element cut XDD to 2.0 pJ and the pulse energy by 5.3 pJ,
but in XSD, whose short resistor gives a fast edge, the channel charge of
that stage's PMOS kicked its output 0.38 V past VDD at 5.0 V (5.385 V on the
next gate), and a gate load of 1 by 1 um only brought it to 5.31 V. nov stays
simulated from its schematic until the delay element is reworked and nov is
drawn with less wiring.

## Documents claimed more than the runs showed (open)

The README's results and the datasheet called the energy row met at
0.5905 nJ, but that run simulates nov from its schematic with junction areas
and no wire load, while the specification asks for estimated wire loads, and
the drawn nov's 0.50 pF of wiring had already given 0.6015 nJ at tt (entry
above). The failure was filed only under the drawn nov, a part not built, so
the circuit as built read as passing. The datasheet also said the drive path
was simulated with estimated wire loads, which held for no block of it: decode
and ls_hv are extracted and nov carries none. The stress bench's forward-bias
figure was called the largest of any junction, but it reads p+ into n-wells, n+
into isolated p-wells and those p-wells into their deep n-wells, over a
sequence with no burst. Two cases outside it fail the 0.3 V limit: on the later
falls of a four-cycle burst VDD forward-biases into NW far beyond 0.3 V, and a
node of XG1_N1 in nov's G1 stack falls more than 0.3 V below VSS, into the
grounded substrate. Both fail; no run of this record holds either, so no
figure is given for them.
Fix, in the documents only: the energy row stands in `signoff/pending` under
`spec:energy`, which the README's and datasheet's generators print as not met
with its reason; the forward-bias figure names the junctions and the sequence
it covers; the datasheet's Known limits, burst rows and absolute ratings say
that these cases fail. The circuit is unchanged, so all three stay failing.
