# mim_stress, attempt 1: a weaker GPAB pull-up

Tried: GPAB's pull-up in nov cut from 3 to 1.2 um, so MPa turns off slower and
less of its channel charge reaches Cf.

Result: Cf at the end of the third-level pulse fell to 5.0017 V at tt (stress
bench, 5.0 V, schematic core), but GPAB was held too weakly through the lift and
MPa's gate reached 5.70 V against the 5.5 V rating. Reverted.
