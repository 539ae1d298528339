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

## CT pulled below VSS after a doubled phase without supply (open)

Stress bench, tt, 5.0 V: Cf reverses by about 0.6 V in a doubled phase
without a supply phase first. When M1 then pulls CB from VDD to 0 V, CT is
driven about 1.1 V below VSS and GPB's p+ drain in the latch's n-well (at CT)
forward-biases by 1.17 V. This is still open and listed in `signoff/pending`.
A slower M1 turn-on or a clamp from CT to VSS are the candidate fixes.
