# mim_stress, attempt 4: MPb of 200 um

Analysis (plan, Margins): at ff_hot the excess splits into the arm's return
current through the charging chain (about 12.6 mV) and MPa's turn-off charge
with the gap before M3 turns on (about 14.3 mV, of which the 0.4 ns gap is
about 3 mV). Halving the chain's resistance through MPa doubles MPa's gate
charge, so MPb alone was widened.

Tried: MPb from 100 to 200 um (extracted netlist edited, ff_hot, stress bench
at 5.0 V), which lowers the chain term without adding to MPa's charge.

Result: Cf before MPa turns off fell from 5.0119 to 5.0093 V, but the wider MPb
passed more of MPa's turn-off charge to Cf (14.3 to 16.9 mV), so the figure
moved only from 5.0282 to 5.0270 V, and GPB's lag on the fall rose from 0.386 to
0.418 V. Not kept and not drawn. No single change in this topology removes the
28 mV, so the row stands as out of reach.
