# mim_stress, attempt 3: the dummy driven by a NAND of GPAB and G1

Tried: the dummy of attempt 2 at 50 um (half of MPa), its gate driven by a NAND
of GPAB and G1, which keeps it at VDD through the doubled phase.

Result: 4.997 to 4.999 V at every corner on the schematic core. The dummy gives
its charge back when M1 turns off, with MID already cut from CT, and that lifted
MID 0.97 V above NW before the lift (stress bench, tt, test-mode pulse), a
forward bias far past 0.3 V. Reverted, with its layout.
