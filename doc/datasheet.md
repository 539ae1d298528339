# wespulse-doubler datasheet

wespulse-doubler is a transmit pulser for one CMUT element of an
intravascular or intracardiac ultrasound catheter chip, on SKY130 with
g5v0d10v5 devices only. From a 4.0 to 5.0 V supply it drives the element to
three levels: the supply, about twice the supply, and ground. The doubled
level comes from a 20 pF MIM flying capacitor (Cf) that is charged to VDD
while the output sits at VDD, and whose bottom plate (CB) is then lifted to
VDD. Every switch that meets the doubled level is stacked or rides on a
floating domain, so no device exceeds its ratings. A test channel (a MIM
divider and a clocked comparator) and a serial test sequencer let a
production tester screen the three levels against a reference.

Figures in this datasheet come from the runs named beside them. Each says
whether it comes from the model, the schematic, or the extracted layout. The
high-voltage core (boot, fls and ostack) and the test channel (tdiv and cmp)
are drawn in Magic and extracted with capacitance only, and so are decode
and ls_hv of the drive path. nov is simulated from its schematic with
junction areas and no wire load.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 4.0 to 5.0 V | pulser supply; Cf charges to it |
| VDD_LV | supply | 1.62 to 1.98 V | logic, level shifter inputs, divider resets and comparator |
| VSS | supply | 0 V | ground |
| I1 | input | VDD_LV | supply request (T1) |
| I2 | input | VDD_LV | doubled request (T2) |
| I3 | input | VDD_LV | ground request |
| OUT | output | 0 to 2 VDD | to the CMUT element |
| TE | input | VDD_LV | test enable; low holds the test sequencer in reset |
| TCK | input | VDD_LV | test clock, 100 MHz |
| TDI | input | VDD_LV | serial data in, and the tester's pacing edge |
| TDO | output | VDD_LV | serial pass flags out |
| VREF | analog input | 0 to 0.75 V | tester reference for the screens |

## Operation

Each input requests one phase. When several are high, ground wins over
supply, and supply over doubled. With no input high, OUT floats (receive).

| Phase | Input | OUT | CB | Cf |
|---|---|---|---|---|
| off | none | floats | VSS | holds its charge |
| supply (T1) | I1 | VDD | VSS | charges to VDD through MPa and MPb |
| doubled (T2) | I2 | VDD (1 + Cf/(Cf + Ctop)) | VDD | lifted by M2 |
| ground | I3 | VSS | VSS | discharges through the output stack |

A doubled request is served only while Cf holds charge: the pulser senses
OUT and lifts CB only while OUT reads above about VDD/2. An I2 without a
preceding supply phase, after a ground phase, or after an I1 too short to
charge Cf leaves the pulser in the off state, with OUT floating. An off gap
between I1 and I2 does not prevent the lift as long as Cf holds its charge.
The reference shape is 30 ns of supply, 30 ns doubled, then ground. A third
level back to the supply after T2 and a two-level pulse (supply, then
ground) are allowed. Ctop is everything on OUT but Cf: the CMUT's static
capacitance, the divider (0.1 pF) and about 0.5 pF of drains and wiring.

The edge delays of the three transitions are matched, so the output keeps
the programmed widths. With the decoder and the shifters drawn and
extracted, the three delays (I1 to OUT, I2 to the lift, I3 to the fall) sit
within 0.64 ns of each other at tt, 0.39 ns at ff_hot and 1.05 and 1.56 ns at
ss_cold and ss_hot, where the supply phase's delay is the longest (pulse
bench, clean-clone CI run of commit 5d465e9; nov from its schematic). Imaging needs TE low: the test sequencer then holds
its outputs low and the comparator draws no current.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 4.0 | 4.5 | 5.0 | V |
| VDD ramp from 0 to its value | 10 | | | us |
| VDD_LV | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| T1 for a full supply level (reference shape) | 30 | | | ns |
| Load | | 2 pF in parallel with 0.4 pF, 0.92 mH and 2 kohm in series | | |
| Ground hold before OUT is released, after one pulse (bench CMUT) | 0.7 | | | us |
| Ground hold before OUT is released, after a burst of up to four cycles (bench CMUT); such a burst fails the 0.3 V forward-bias limit (Known limits) | 2.0 | | | us |

Either supply may come up first. The sign-off runs bring VDD up first (the
harder order for the floating latch), and a crossing run brought VDD_LV up
first (see the corner runs).

## Release to receive

Keep I3 high for the ground hold of the operating conditions before all
pins go low for receive. The element keeps ringing after the pulse, and its
motional arm still holds charge when OUT is released. OUT then floats on Cf
and Ctop (about 23 pF, 21 pF at the fast corner, where Cf is smallest) and
swings by up to 2 q_arm / (Cf + Ctop + Cm), depending on the ring's phase at
the release. Below -0.3 V this swing forward-biases the junctions at OUT
(M4's drain, the deep n-well at CT, CB's p-well and the latch's n-well),
the path to latch-up. Holding OUT at ground does not damp the ring any
faster than floating it (its decay time is 2L/R, 0.92 us for the bench
CMUT), so the hold only waits for the arm's charge to decay. For an element
other than the bench CMUT, hold for at least

t = (2L/R) ln(2 q_arm / (0.3 V (Cf + Ctop)))

where q_arm is the arm's charge when OUT reaches ground. With the bench CMUT
at 5.0 V, q_arm is 5.8 to 5.9 pC after one reference pulse and 18.5 to
19.0 pC after a burst of four 30/30/60 ns cycles, which gives 0.59 and
1.65 us at ff_hot. A water-loaded element rings down far faster and needs
much less.

| Case, VDD 5.0 V | Ground hold | Least OUT after the release, worst corner | Least OUT with no hold, tt |
|---|---|---|---|
| one reference pulse | 0.7 us | -0.227 V (ff_hot) | -0.459 V (80 ns of ground) |
| burst of four 30/30/60 ns cycles; on its later falls VDD forward-biases into NW beyond 0.3 V (Known limits) | 2.0 us | -0.185 V (ff_hot) | -0.714 V (80 ns of ground) |

The figures come from the release benches (`benches/release_pulse.sp` and
`benches/release_burst.sp`, boot, fls and ostack extracted, the rest
schematic), run with `signoff sim signoff/pulser.toml release_pulse
release_burst --corner C --at vdd=5.0` at every corner. Each steps the last
ground width across one 120 ns period of the ring in 10 ns steps and keeps
the worst release. The no-hold figures come from the same decks at tt and 5.0 V with
the hold set to 30 ns, so the last ground phase steps from 30 to 140 ns
(`signoff sim signoff/pulser.toml release_pulse --corner tt --samples 0 --at
vdd=5.0 --at hold_pulse=3e-8`, and `release_burst` with `hold_burst`), run on
the circuit of commit 885b1ec, with the decoder and the level shifters drawn
and extracted; the worst release came after 80 ns of ground in both. The least holds found at ff_hot were 0.46 and
1.54 us at the bench's own release phases, and 0.55 and 1.58 us for any
phase, so the stated holds carry margin. The rows release_pulse and
release_burst hold OUT at or above -0.3 V in `signoff run
signoff/pulser.toml`. In test mode the sequencer holds S3 until TE falls.

## Absolute ratings as designed

These are the limits that the design is built to. It does not hold two of
them: the voltage across a MIM capacitor and the forward bias of a junction
go beyond their limits (Known limits). No run was made beyond them.

| Item | Limit | Note |
|---|---|---|
| VDD | 5.0 V | Cf reaches VDD across one MIM, the kit's valid range |
| Gate to any terminal, every device | 5.5 V | g5v0d10v5 rating |
| Drain to source, junction or well to substrate | 10.5 V | g5v0d10v5 rating; OUT reaches 9.5 V at 5.0 V |
| Voltage across a MIM capacitor | 5.0 V | the kit's model range |
| Forward bias of any junction | 0.3 V | design limit against latch-up |
| CB below VSS | 0.3 V | design limit |

## Electrical characteristics

Over the four corners (tt: 4.5 V, 27 C, VDD_LV 1.8 V; ss_cold: slow, 4.0 V,
0 C, 1.62 V; ss_hot: slow, 4.0 V, 70 C, 1.62 V; ff_hot: fast, 5.0 V, 70 C,
1.98 V; the slow corners with passives high, the fast one with passives
low) and, where a count of samples is given, fixed-seed mismatch samples.
The stress figures are taken at 5.0 V at every corner with three reference
pulses, a third-level pulse, doubled requests without charge, a two-level
pulse and one test-mode pulse, and no burst. The specification's limits are in the README's
results table. The table below comes from `make test` in the clean-clone CI
run of commit 5d465e9.

<!-- characteristics: generated by scripts/datasheet_tables.py from a signoff run folder -->

| Characteristic | Min | Typ (tt) | Max | Unit | Corners, samples | From |
|---|---|---|---|---|---|---|
| Doubled peak, least of three pulses | 1.851 | 1.865 | 1.876 | x VDD | 4 corners, 40 samples | every block but nov extracted |
| Supply level at the end of T1 | 0.9911 | 0.9984 | 0.9984 | x VDD | 4 corners, 40 samples | every block but nov extracted |
| Ground level 30 ns into ground | 0.002402 | 0.002502 | 0.006375 | x VDD | 4 corners, 40 samples | every block but nov extracted |
| Doubling step, 10 to 90 % | 1.24 | 1.319 | 1.693 | ns | 4 corners, 40 samples | every block but nov extracted |
| Fall from the doubled level to 10 % | 6.488 | 7.071 | 9.529 | ns | 4 corners, 40 samples | every block but nov extracted |
| Delay from I1 to OUT rising | 8.136 | 9.281 | 12.89 | ns | 4 corners, 40 samples | every block but nov extracted |
| Delay from I2 to the lift | 7.932 | 8.659 | 11.64 | ns | 4 corners, 40 samples | every block but nov extracted |
| Delay from I3 to the fall | 8.321 | 9.228 | 11.33 | ns | 4 corners, 40 samples | every block but nov extracted |
| Supply phase at OUT (T1 = 30 ns) | 28.74 | 29.36 | 29.79 | ns | 4 corners, 40 samples | every block but nov extracted |
| Doubled phase at OUT (T2 = 30 ns) | 29.7 | 30.58 | 30.58 | ns | 4 corners, 40 samples | every block but nov extracted |
| Supply energy per reference pulse | 0.4999 | 0.5905 | 0.6803 | nJ | 4 corners, 40 samples | every block but nov extracted; row energy not met: leaves out nov's wiring, since nov is simulated from its schematic with junction areas and no wire load; with the 0.50 pF of wiring of a drawn nov, extracted, the row read 0.6015 nJ at tt, over the 0.6 nJ limit (pulse bench by hand, decode and ls_hv then from their schematics) |
| Charge from VDD per reference pulse | 125.1 | 131.3 | 135.8 | pC | 4 corners, 40 samples | every block but nov extracted |
| Peak current from VDD in a reference pulse | 8.861 | 12.75 | 14.65 | mA | 4 corners, 40 samples | every block but nov extracted |
| Largest gate voltage of any device, VDD 5.0 V | 5.183 | 5.189 | 5.195 | V | 4 corners | every block but nov extracted |
| Largest junction or drain-source voltage, VDD 5.0 V | 9.27 | 9.341 | 9.4 | V | 4 corners | every block but nov extracted |
| Largest voltage across a MIM capacitor, VDD 5.0 V | 5.027 | 5.029 | 5.031 | V | 4 corners | every block but nov extracted |
| Largest forward bias of a p+ into its n-well, an n+ into an isolated p-well or that p-well into its deep n-well, stress sequence, VDD 5.0 V | 0.3683 | 0.3709 | 0.3832 | V | 4 corners | every block but nov extracted |
| CB below VSS, VDD 5.0 V | 0.1714 | 0.1766 | 0.1832 | V | 4 corners | every block but nov extracted |
| Idle current from both supplies, 70 C | 0.006718 | 0.03993 | 0.3354 | uA | 4 corners | every block but nov extracted |
| Supply screen's trip error | -1.068 | 0.4274 (median of 20) | 1.175 | % | 80 samples | tdiv, cmp extracted |
| Doubled screen's trip error | -1.068 | 0.4275 (median of 20) | 1.175 | % | 80 samples | tdiv, cmp extracted |
| Ground screen's trip point | 0.09719 | 0.1022 (median of 20) | 0.1171 | x VDD | 80 samples | tdiv, cmp extracted |
| Model's doubled peak against the transistors' | -0.305 | -0.2823 | -0.2633 | % | 4 corners | model against every block but nov extracted |
| Right flags of a good part in test mode | 3 | 3 | 3 | of 3 | 4 corners | every block but nov extracted |

Made by `make datasheet` (`scripts/datasheet_tables.py`) from the run folder of `signoff run signoff/pulser.toml` in `make test`.

<!-- characteristics end -->

![Reference pulse at the corners](plots/pulse_corners.png)

The stress bench names the device and terminals behind each stress figure.
Each is the worst over the whole stress sequence at 5.0 V.

<!-- stress: generated by scripts/datasheet_tables.py from a signoff run folder -->

| Corner, VDD 5.0 V | Figure | Value | Device (terminals: nets) | Time |
|---|---|---|---|---|
| tt | Gate to any terminal | 5.189 V | xdut.xboot.x39 (g-d: xdut.g2b to xdut.xboot.gx) | 18035.3 ns |
| tt | Junction or drain-source | 9.341 V | xdut.xboot.x0 (b-0: xdut.xboot.nw to 0) | 19041.8 ns |
| tt | Across a MIM | 5.029 V | xdut.xboot.x2 (c0-c1: out to xdut.cb) | 15093.5 ns |
| tt | Forward bias into a well | 0.3709 V | xdut.xfls.x8 (s-b: xdut.gpb to out) | 12069.6 ns |
| tt | CB below VSS | 0.1766 V | cb (0-cb: 0 to cb) | 18034.8 ns |
| ss_cold | Gate to any terminal | 5.183 V | xdut.xboot.x39 (g-d: xdut.g2b to xdut.xboot.gx) | 18035.8 ns |
| ss_cold | Junction or drain-source | 9.4 V | xdut.xboot.x0 (b-0: xdut.xboot.nw to 0) | 19042.5 ns |
| ss_cold | Across a MIM | 5.027 V | xdut.xboot.x2 (c0-c1: out to xdut.cb) | 15094.1 ns |
| ss_cold | Forward bias into a well | 0.3683 V | xdut.xfls.x8 (s-b: xdut.gpb to out) | 20200.5 ns |
| ss_cold | CB below VSS | 0.1714 V | cb (0-cb: 0 to cb) | 18035.6 ns |
| ss_hot | Gate to any terminal | 5.195 V | xdut.xboot.x15 (g-d: xdut.seton to xdut.cb) | 18035.5 ns |
| ss_hot | Junction or drain-source | 9.39 V | xdut.xboot.x0 (b-0: xdut.xboot.nw to 0) | 19043.9 ns |
| ss_hot | Across a MIM | 5.029 V | xdut.xboot.x2 (c0-c1: out to xdut.cb) | 15094.3 ns |
| ss_hot | Forward bias into a well | 0.3832 V | xdut.xfls.x8 (s-b: xdut.gpb to out) | 12071.2 ns |
| ss_hot | CB below VSS | 0.183 V | cb (0-cb: 0 to cb) | 18035.9 ns |
| ff_hot | Gate to any terminal | 5.195 V | xdut.xboot.x15 (g-d: xdut.seton to xdut.cb) | 18034.2 ns |
| ff_hot | Junction or drain-source | 9.27 V | xdut.xboot.x0 (b-0: xdut.xboot.nw to 0) | 19041.5 ns |
| ff_hot | Across a MIM | 5.031 V | xdut.xboot.x2 (c0-c1: out to xdut.cb) | 15093.2 ns |
| ff_hot | Forward bias into a well | 0.3771 V | xdut.xfls.x8 (s-b: xdut.gpb to out) | 12068.8 ns |
| ff_hot | CB below VSS | 0.1832 V | cb (0-cb: 0 to cb) | 18034.7 ns |

From the stress bench's post script (`benches/measure.py stress`) in the run folder of `signoff run signoff/pulser.toml`; every block but nov extracted (devices named x0, x1 and so on by Magic). The forward-bias figure reads p+ into n-wells, n+ into isolated p-wells and those p-wells into their deep n-wells; it reads no n+ into the grounded substrate, and the stress sequence runs no burst (see Known limits). Made by `make datasheet`.

<!-- stress end -->

## Supply and decoupling

Most of a pulse's charge is drawn from VDD in the supply phase, when Cf and
Ctop charge to VDD through MPa and MPb, about (Cf + Ctop) VDD. The lift
draws its share through M2 at the start of the doubled phase, and the ground
phase draws nothing from VDD. The elements of an array that fire together
draw their charge within the same T1, so their peak currents add up. Place
local decoupling of at least N Q / dV beside a group of N elements that
share a VDD feed, where Q is the charge per pulse and dV the droop that you
allow at the end of T1. The supply then refills it between pulses. The
table gives Q and the peak current of one element at the worst corner, and
the decoupling for a 50 mV droop (1 % of 5.0 V). The doubled peak follows
VDD at the end of T1, so a droop of dV lowers the peak by about 1.87 dV.

<!-- decoupling: generated by scripts/datasheet_tables.py from a signoff run folder -->

| Elements firing together | Charge from VDD per pulse | Peak current | Decoupling for 50 mV of droop |
|---|---|---|---|
| 1 | 0.1358 nC | 0.01465 A | 2.716 nF |
| 16 | 2.173 nC | 0.2344 A | 43.46 nF |
| 64 | 8.692 nC | 0.9375 A | 173.8 nF |
| 256 | 34.77 nC | 3.75 A | 695.3 nF |

Charge per element 135.8 pC (ff_hot, the largest of the corners), peak current 14.65 mA (the largest of the corners), from the pulse bench in the run folder of `signoff run signoff/pulser.toml` (every block but nov extracted). Made by `make datasheet` (`scripts/datasheet_tables.py`).

<!-- decoupling end -->

## Test mode

With TE high, the test sequencer fires three reference pulses through the
pulser, strobes the comparator once on each level against the tester's VREF,
and shifts out three pass flags. The tester sets VREF to k_nom times the
setting before each pulse (k_nom = 0.0737, from the trip bench at tt) and
paces each pulse with a rising edge on TDI. All edges below are TCK rising
edges, 10 ns apart. TDI is sampled on the rising edge and TDO changes on the
falling edge.

| Screen | Setting | VREF | Strobe | Pass |
|---|---|---|---|---|
| supply | 0.95 VDD | 0.07068 VDD | edge where S1 falls (end of T1) | CMP_OUT = 1 |
| doubled | 1.75 VDD | 0.1302 VDD | edge where S2 falls (end of T2) | CMP_OUT = 1 |
| ground | 0.10 VDD | 0.00744 VDD | four periods into ground | CMP_OUT = 0 |

### Frame

| Edge | TDI |
|---|---|
| third rising edge after TE rises, or later | first 1 is the start bit (edge s) |
| s+1 to s+8 | T1 in TCK periods, MSB first |
| s+9 to s+16 | T2 in TCK periods, MSB first |

A count of 0 runs as one period. After the frame you must hold TDI low. A
pacing edge is a 0 read followed by a 1 read after S3 has risen, so neither
a frame bit nor a TDI left high can start a pulse.

### Each pulse

Edge g is where S3 rises: s+16 for the first pulse, and the edge where S2
falls for the others.

| Edge | Event |
|---|---|
| g | S3 rises (first pulse: CMP_EN rises too) |
| g+4 | DIV_RST rises, with OUT at ground |
| p | pacing edge: TDI read 0, then 1, at or after g+1 |
| a = max(g+5, p+1) | CMP_AZ rises, the comparator stores its offset at the new VREF |
| a+10 | CMP_AZ falls |
| a+11 | DIV_RST falls |
| a+12 | S3 falls, S1 rises |
| a+12+T1 | S1 falls, S2 rises, strobe of the first pulse |
| a+12+T1+T2 | S2 falls, S3 rises, strobe of the second pulse |

CMP_CLK is high for one period, and CMP_OUT is read on the edge where CMP_CLK
falls. DIV_RST is raised only after S3 has been high for four periods and
after the previous CMP_OUT sample, because a reset while OUT is at the
doubled level would put the whole output across one divider capacitor. The
offset is stored only after the pacing edge, so set VREF for the next screen
before you raise TDI. Between pulses OUT stays at ground for at least 17
periods. Pace the pulses 2.5 us apart, as the test-mode run does, so that the
CMUT's motional arm (ring-down about 0.92 us) has settled. With the shortest
pacing, about 230 ns between pulses, an earlier version of the test-mode run
saw the doubled level at its strobe pulled to 1.708 to 1.764 VDD at tt, at
the 1.75 VDD setting.

```
TCK      _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_
S3       __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾ ... ‾‾‾|__________________|‾‾
DIV_RST  __________|‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾ ... |_____________________
TDI      _________________|‾‾‾ ... ‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CMP_AZ   _______________________ ... |‾‾‾‾‾‾‾ ... |______________________
S1       _______________________ ... _________ ... ___|‾ T1 ‾|__________
S2       _______________________ ... _________ ... __________|‾ T2 ‾|___
CMP_CLK  _______________________ ... _________ ... __________|‾|______|‾|
           g       g+4     p        a              a+12  strobe 1  strobe 2
```

### End of the test

| Edge | Event |
|---|---|
| g3+4 (g3: the third pulse's S2 falls) | strobe of the ground screen |
| g3+5 | CMP_OUT read |
| falling edges g3+5 to g3+8 | TDO shows 1, then the supply, doubled and ground pass flags |
| g3+9 | CMP_EN falls |
| TE falls | S3 falls, OUT is released |

Read TDO on the rising edges g3+6 to g3+9. TDO then stays low until TE falls.
S3 stays high from the third pulse's ground phase until TE falls, so the
sequencer never releases OUT while the CMUT still rings (see Release to
receive). Hold TE high for the ground hold given there after the flags are
read. A new test needs TE low, then high again. With TE low the sequencer is held
in reset (asserted at once, released through two flops), and S1 to S3,
DIV_RST, CMP_CLK, CMP_EN and CMP_AZ are low.

The sequencer is checked by a self-checking Icarus testbench against an
independent timeline model (`make seq`, 27 cases) and a reset test that
counts unknown outputs, and it is placed and routed by the PDK's stock
OpenROAD flow on sky130hd at 100 MHz (`make flow`). Their figures are in the
README's results table.

### Test mode on the whole circuit

The bench `benches/testmode.sp` runs the whole pulser as transistors (boot,
fls, ostack, tdiv and cmp extracted, the drive path schematic) with the sequencer in Icarus
through ngspice's d_cosim, a tester on TCK, TE, TDI, TDO and VREF (50 ohm and
20 pF each) and the bench CMUT. It starts after an I1-only pulse that leaves
OUT floating at VDD, shifts in T1 = T2 = 30 ns, and reads the flags of two
frames. In the first frame a good part gives three passes at every corner,
and OUT is at least 0.99 VDD at the supply strobe. In the second, VREF is set
in each pacing wait and the doubled screen's reference is moved to 2.0 VDD,
above any good level; that flag then reads fail. The rows testmode_passes,
testmode_bad_vref, testmode_supply_strobe and testmode_reset_at_ground hold
these in `signoff run signoff/pulser.toml`; the characteristics table above
gives the flag count.

## Test screens

The tester compares each level against VREF = k_nom x setting, with k_nom =
0.0737. That value comes from the trip bench at tt on the drawn and
extracted test channel: with the earlier 0.0744 every one of 20 mismatch
samples put the supply and doubled screens at +1.175 % (between the
search's +1 and +2 % steps), and TAP minus REFS at the strobes, read by
hand from the same bench at tt without mismatch (TAP and REFS saved at each
strobe) and interpolated between steps, crosses zero at +0.89 % (supply) and +0.98 % (doubled). The comparator's preamplifier
pair takes channel charge from REFS and gives less back to TAP as TAP
leaves ground, which lowers the ratio seen at the strobe by about 0.9 %
below the divider's own 0.07497. With 0.0737 the trip bench at tt gives
-0.57 to +0.43 % (supply) and -0.07 to +0.43 % (doubled) over 20 samples
and 0.097 to 0.107 VDD (ground)
(`signoff sim signoff/pulser.toml trip --corner tt --samples 20`).

The trip-point figures in the characteristics table come from the trip
bench, which simulates the drawn divider and comparator extracted, with the
pulser's output resistance and real edges, at every corner with 20
mismatch samples, and searches each trip point in steps of 0.5 % near the
setting (1 % further out). In the clean-clone CI run of commit 5d465e9
every supply and doubled trip error lies within -1.07 and +1.18 % against
the specification's 3 %, and every ground trip within 0.097 and 0.117 VDD,
at 5.0 V too. The comparator stores its offset
before each pulse; its comparator bench (`make sweep`, `signoff sim
signoff/pulser.toml cmp_tb --corner tt --samples 20`, drawn and extracted)
gives a stored offset of +0.86 mV mean and 0.65 mV sigma at a 0.03 V
common mode and +0.86 mV mean and 0.64 mV sigma at 0.66 V, against a 1.5 mV
sigma budget, and a noise of about 0.24 mV rms, an estimate from `.noise` (a
clocked circuit has no transient noise in ngspice). The comparator decides
within 6.0 ns at ss_hot at 1 mV past its trip (row cmp_decision), and the
sequencer samples CMP_OUT 10 ns after each strobe.

### Long doubled phases

The doubled level droops towards VDD while it is held, because NW's and
GPB's resistors lead from OUT's side back to VDD. At tt and 5.0 V it falls
by about 0.68 V in the first microsecond. A good part's level then drops
below the doubled screen's trip point when T2 is long, so keep T2 at or
under the longest passing value at your corner:

| Corner | Droop at 4.0 / 4.5 / 5.0 V (V/us) | Longest T2 that passes the doubled screen (ns) |
|---|---|---|
| tt | 0.55 / 0.61 / 0.68 | 640 at 4.0 V, 730 above |
| ss_cold | 0.47 / 0.52 / 0.58 | 1080 at 4.0 V, 1090 above |
| ss_hot | 0.46 / 0.52 / 0.57 | 1080 at 4.0 V, 1090 above |
| ff_hot | 0.65 / 0.74 / 0.82 | 390 |

These come from the model (`make sweep`, `doc/sweep.md`), which carries the
leakage as a conductance from OUT to VDD measured by its load bench at each
corner on the drawn cells. On transistors at tt and 5.0 V (`signoff sim
signoff/pulser.toml pulse --corner tt --at vdd=5.0 --at t2=2u --samples 0`,
core and test channel extracted, drive path schematic) a 2 us doubled phase
fell from 9.19 V 30 ns after the lift to 7.95 V at its end, and the model
gives 7.94 V. The sequencer accepts T2 up to 255 periods (2.55 us), so a
tester must limit T2 itself; 300 ns passes at every corner.

### Escapes and overkill

The model predicts the screen's escapes (bad parts that pass) and overkill
(good parts that fail) over VDD, T1 and T2 (up to 2550 ns), for the
settings 0.95, 1.75 and 0.10 VDD. A part is bad when its own pulse misses a
row of the specification: supply level under 0.95 VDD at the end of T1,
doubled peak under 1.80 VDD, or ground level over 0.10 VDD 30 ns into
ground. The full tables are in `doc/sweep.md`, made by `make sweep` (1,680
model runs on the grid and a bisection of the longest T2, 22 minutes on 4
workers, with k_nom 0.0737 and the comparator's 20 uA tail, while other
runs shared the machine for part of it). At the reference shape
(T1 = T2 = 30 ns) the model predicts no escape and no overkill at 4.0, 4.5
and 5.0 V. Short phases are where the screen is weak. With T1 of 15 ns Cf
does not charge fully, and at 5.0 V 41 % of parts are bad, of which
42,302 ppm escape. With T2 of 10 ns the doubled strobe comes before the
level settles and overkill reaches 41 % at 4.0 V, and with T2 of 500 ns or
more the droop takes good parts under the doubled screen (1.3 % overkill at
500 ns and 4.0 V, all parts at 1000 ns). Program T1 of 25 ns or more and T2 between
25 and 300 ns for the screen.

![Escapes and overkill](plots/sweep.png)

![Trip errors](plots/trip_errors.png)

## Model

The Python model in `model/` computes OUT and CB from the charge balance of
Cf, Ctop and CB's bottom plate, with each switch's current read from a
table of the transistors' own drain and gate voltage, the gate edges of the
drive path, the latch's charge per pulse, the leakage of NW's and GPB's
resistors and the CMUT's motional arm. Its parameters come from block
benches that its command bench runs at the same corner on the same netlist
(drawn core extracted), so it predicts loads, supplies and timings that no
bench ran. Its equations are in `model/README.md`.

| Figure at tt, 4.5 V | Model | Transistors |
|---|---|---|
| doubled peak (x VDD) | 1.8613 | 1.8664 |
| supply level at the end of T1 (x VDD) | 0.99799 | 0.99838 |
| doubling step (ns) | 1.311 | 1.333 |
| fall (ns) | 8.302 | 8.225 |
| energy per reference pulse (nJ) | 0.5836 | 0.5857 |

The table comes from `signoff sim signoff/pulser.toml model --corner tt`
(the same command bench that `signoff run` runs at each corner for the row
model_agreement, within 2 %). At tt the model's peak is 0.28 % low, and at
ff_hot 0.25 % low. Its block parameters at tt and 4.5 V on the drawn cells
(`make sweep`) are Cf 20.2 pF, Ctop 2.56 pF, CB's bottom plate 0.37 pF,
1.41 pC of latch charge per pulse, a charging chain of 110 ohm, M1 9.5 ohm,
M2 138 ohm, the stack 73 ohm, a divider ratio of 0.07430, and a leakage
through the doubled phase of 4.63 uS times (V_OUT - VDD) less 1.0 uA.

The doubled peak falls as the CMUT's capacitance grows. The plot shows both
at tt (`make peak-curve`); a 4 pF element stays just under 1.80 VDD.

![Doubled peak against VDD and load](plots/peak_vdd_load.png)

## Layout

The high-voltage core is drawn by one Magic script from the PDK's device
generators. Cf is a 3 by 4 array of MIM units with CT on the top plate and
CB on a wide bus to M1 and M2. The switched n-well (NW) holds MPa, MPb, MWa,
MWb and MID's hold device in one ring. The latch's NMOS and the CB-bodied
NMOS of the GW logic sit in isolated p-wells at CB inside deep n-wells at
CT, so the deep n-well reaches 9.5 V to the substrate at 5.0 V. M1 has a p+
guard to VSS, M2 an n+ guard to VDD, and M4 and M3 share MID in one
interleaved finger row. SETON and SETONB run on the outermost tracks of
boot's gate-signal bus, with an empty track between them and GW, and SETON
and SETOFF run in fls only over their own set devices, because a held gate
line beside a line that swings by VDD was kicked past VDD. GW keeps its full
length beside GPB, which it helps down with CT on the fall. Keep the
divider's TAP wiring away from M1's guard ring, since the fall's return
current flows through M1.

The test channel is drawn by two scripts of the same kind, `layout/tdiv.tcl`
and `layout/cmp.tcl`. The divider's two Ct units and six Cb units share a
common centroid (Ct1 and Ct2 on a diagonal about the Cb centroid), and the
replica is a copy of that pattern beside it. A ring of narrow dummies, both
plates on VSS, puts a capacitor edge where a full unit would be, so every
active unit sees the same surroundings. Only Cb units and dummies face Ct1's
OUT plate, and each midpoint has a VSS strip on its far side. TAP and REFS
descend at equal length and leave the cell side by side between VSS
shields, the reset pair (XMM, XMR) and the sampling pair (XMT, XMS) sit in
matched guarded pairs in one orientation, and OUT leaves on the side facing
the core. In the comparator the preamplifier pair is a cross-coupled quad of
4 um fingers, the loads, input switches, storage switches and storage
capacitors are mirrored about one axis with AZ on that axis, the StrongARM
pair is one interdigitated row with end dummies, and each mirrored pair has
tracks of equal length. Extracted, TAP and REFS each carry about 81 fF to
VSS, OUT couples 0.23 fF to TAP and none to REFS, and the comparator's
storage nodes c1 and c2 carry 20.6 fF each.

The drive path's decoder and level shifters are drawn by `layout/decode.tcl`
and `layout/ls_hv.tcl` with the comparator's row and channel router
(`layout/channels.tcl`). Each is one cell about 25 um tall, to fit the strip
beside Cf in the element's tile. decode is four rows of single-finger 1.8 V
devices, each NMOS under its PMOS, with the pins on metal4 at its top and
bottom edges. ls_hv is 6.6 um wide, so the three shifters abut with their
rails in line. Its X and Y, the weakly held nodes, have their own columns
with a VSS column between them, and IN and INB stay in the top channels,
away from them. nov is not drawn yet, and the benches simulate its
schematic.

| Cell | Area | Drawn |
|---|---|---|
| boot | 25,799 um2 | yes |
| fls | 2,038 um2 | yes |
| ostack | 273 um2 | yes |
| tdiv | 4,825 um2 | yes |
| cmp | 2,088 um2 | yes |
| decode | 375 um2 | yes |
| ls_hv (three) | 538 um2 (179 um2 each) | yes |
| nov | about 6,400 um2 | no, estimate |
| element | about 42,400 um2 | 35,936 um2 drawn |

Drawn areas are LVS's figures from `signoff run signoff/core.toml`. nov is
estimated from its device count at the drawn cells' density, routing
included: about 40 um2 a device (the drawn comparator has 35 um2 for each of
its devices, its storage capacitors apart). The element is far from the 100
by 100 um tile of an array element; Cf alone, as one MIM layer, takes most of
boot.

DRC (KLayout and Magic) has no error and LVS matches for all seven drawn
cells in `signoff run signoff/core.toml`, run by `make test` in the
clean-clone CI run named in the README. Each drawn cell has a row there on
its own, worst over tt, ss_cold, ss_hot and ff_hot:

| Cell | Row | Limit | Extracted |
|---|---|---|---|
| boot | cf_charge: Cf over VDD 30 ns after MPa turns on, from empty | >= 0.995 x VDD | 0.9967 (ss_hot) |
| fls | latch_hold: GPB below CT 22 ns into the doubled phase | <= 0.5 V | 0.0141 V (ff_hot) |
| ostack | stack_resistance: M4 over M3 fully on | <= 130 ohm | 114.7 ohm (ss_hot) |
| tdiv | divider_ratio: ratio against its extracted value at tt (0.074974), divider alone | -0.75 to +0.75 % | +0.554 % (ss_cold) |
| cmp | cmp_decision: strobe to CMP_OUT at 1 mV past the comparator's trip, slower of 0.03 and 0.66 V | <= 9.5 ns | 6.00 ns (ss_hot) |
| decode | decode_spread: spread of the six pin-to-request delays, into the three shifters | <= 0.2 ns | 0.0547 ns (ss_cold) |
| ls_hv | shifter_skew: rise delay against fall delay, OUT loaded by nov's request gates | <= 1.0 ns | 0.576 ns (ss_hot) |

![Core, drive path and test channel layout](plots/layout.png)

The plot is made by `make layout-plot`: boot at the top left, fls, ostack, decode and the three abutted shifters below it, tdiv and then cmp to its right.

## Known limits

Two rows of the specification are not met in the sign-off run. Each stands
in the sign-off's pending list as out of reach, printed with its best
figure, after four recorded attempts and an analysis:

- Cf ends 27 to 32 mV over the MIM's 5.0 V range at the end of a
  third-level pulse at VDD 5.0 V (5.0315 V worst, ff_hot, stress bench).
  The motional arm, rung up by the doubled phase, drives current back
  through the charging chain, and MPa's turn-off adds its channel charge.
  Halving the chain's resistance doubles MPa's gate charge, so this topology
  has no single change that removes the excess.
- Over the stress sequence, a p+ forward-biases into its n-well by 0.37 to
  0.38 V against the 0.3 V limit on every fall from the doubled level: GPB
  lags CT while M1 drops CB, into the latch PMOS's n-well. A smaller case
  stands beside it at ff_hot: VDD into NW after the droop of a doubled phase
  (0.34 V). The comparator's worst junction, 0.37 V before its vb was
  lowered, is now 0.24 V (stress run at ff_hot in the CI run of commit
  b6d6b52, every junction read from its waveforms).

Two cases that the stress figure does not cover fail the 0.3 V limit too:

- A burst of four cycles, which the operating conditions allow: on the
  falls of its later cycles MPa's source (VDD) forward-biases into the
  switched n-well NW far beyond 0.3 V.
- On the fall, a node of XG1_N1, in nov's series NMOS stack that drives G1,
  falls more than 0.3 V below VSS, so its n+ forward-biases into the
  grounded substrate. The stress figure reads no n+ into the substrate.

A third row, the energy per reference pulse, is met in the sign-off run
only because nov is simulated there from its schematic with no wire load
(0.5905 nJ at tt). With the 0.50 pF of wiring of a drawn nov, extracted, it
read 0.6015 nJ at tt, over the 0.6 nJ limit (pulse bench by hand, decode and
ls_hv then from their schematics), so it fails.

The ground screen's flag is the inverse of CMP_OUT, so a comparator stuck low
passes that screen; it fails the supply and doubled screens, so the part is
still rejected.
