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

## Comparator offset against the supply screen (open)

Trip bench, every corner, 20 mismatch samples: the supply screen's trip error
spans -3.8 to +4.2 %, against +-3 %, and the ground screen misses at ss_cold.
The comparator alone (10 mismatch draws) has about 4 mV sigma at a 0.3 V input
and 6 mV at 0.05 V. A 40 um2 input pair cut it to 1.6 mV only at 0.65 V, a
larger NMOS latch changed it little, and larger latch PMOS stopped the latch
regenerating within the strobe. The rows stay open; offset storage during
DIV_RST, or a preamplifier, is the next step.

## Cf over the MIM range from MPa's turn-off (fixed on the third attempt)

Stress bench, 5.0 V: Cf reached 5.0016 to 5.0041 V over the corners, against
the MIM's 5.0 V range. The excess is MPa's channel charge, which splits
between VDD and MID as GPAB rises and reaches Cf through MPb. It is largest
after the two-level pulse (supply then ground), where Cf ends T1 closest to
VDD.

1. A weaker GPAB pull-up (3 um to 1.2 um) brought the tt figure to 5.0017 V,
   but GPAB was then held too weakly through the lift and MPa's gate reached
   5.70 V. Reverted.
2. A 10 to 30 um dummy PMOS on MID, its gate driven by an inverter of GPAB,
   took the charge back, but its gate then sat at VSS through the doubled
   phase while its well (NW) followed OUT to 9.4 V. Reverted.
3. The dummy (50 um, half of MPa, in NW with source and drain on MID) is
   driven by a NAND of GPAB and G1. Its channel forms as MPa turns off and
   gives the charge back once M1 is off, when MPb has already cut MID from
   CT, and its gate stays at VDD through the doubled phase. With a 2 um NAND
   the gate lagged GPAB by 0.7 ns and let the first part of the kick through.
   With 6 um devices the stress bench at 5.0 V gives 4.9988 V at tt, 4.9987
   ss_cold, 4.9973 ss_hot and 4.9986 ff_hot (schematic). The dummy's gate sees
   at most 5.18 V to MID (as G1 falls, with MID lifted by MPb's turn-off) and
   5.32 V to its well (ss_cold, as G1 rises while NW is still above VDD), both
   under the 5.5 V limit; the energy at tt rises by 5 pJ.

## Reversed Cf after a doubled phase without supply (open)

Stress bench, 5.0 V, every corner: a doubled phase without a supply phase first
leaves Cf reversed by about 0.6 V (CT below CB), so the floating latch has no
supply and GPB and GPBB sit between CT and CB. When M1 then pulls CB down, CT
falls faster than GPB, and GPB's p+ drain in the latch's n-well (at CT)
forward-biases by 1.09 to 1.19 V. A second, smaller case is the supply ramp,
where NW follows VDD through MPa's and MWa's source junctions (0.61 V) until
MWa turns on. Both stay open in `signoff/pending`. The reversal itself needs a
change to the phase table (no lift without a charged Cf), which the plan does
not have.

## Cascode source coupled to GPBB in the drawn latch

Stress bench, tt, 5.0 V, with fls extracted: the set device XMS1 saw 6.59 V
from gate to source. Its source (NS1, between it and the cascode) ran on a
50 um metal3 track beside GPBB's, 4.3 fF apart, and floats while SETON is low,
so the lift of GPBB with CB carried it to 6.57 V. In the schematic it stayed
near 4 V. NS1 and NS2 now run on short tracks beside VSS (0.13 fF to GPBB),
and the figure fell to 5.50 V, now set by the reset cascode as GPBB is
clamped a threshold below CB in the ground phase.

