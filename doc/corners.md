# Range crossings

The sign-off corners of the specification hold VDD and VDD_LV together with the
process and temperature (slow with 4.0 V and 1.62 V, fast with 5.0 V and 1.98 V).
Legal crossings that no corner holds were run once, outside CI, with each
block's shortest bench. The corners are in `benches/crossings.toml` and
`scripts/crossings.sh BENCH...` runs them; every figure below comes from the
schematic, with no mismatch.

| Crossing | Process | VDD | VDD_LV | Temperature | Passives |
|---|---|---|---|---|---|
| tt (reference) | tt | 4.5 V | 1.8 V | 27 C | typical |
| ss_cold_5v0 | ss | 5.0 V | 1.62 V | 0 C | high |
| ff_hot_4v0 | ff | 4.0 V | 1.62 V | 70 C | low |
| sf | sf | 4.5 V | 1.8 V | 27 C | typical |
| fs | fs | 4.5 V | 1.8 V | 27 C | typical |
| ff_passives_high | ff | 5.0 V | 1.98 V | 70 C | high |
| ss_passives_low | ss | 4.0 V | 1.62 V | 70 C | low |

## Drive path (decode, ls_hv, nov)

`drive_tb` checks the break-before-make order of every transition
(`order_ok`), the gates' rest levels at two points of the power-up
(`powerup_ok`) and that a doubled request with OUT low lifts nothing
(`blocked_ok`).

| Crossing | order_ok | powerup_ok | blocked_ok | Drive-path energy of one reference pulse (pJ) |
|---|---|---|---|---|
| tt | 1 | 1 | 1 | 34.2 |
| ss_cold_5v0 | 1 | 1 | 1 | 43.1 |
| ff_hot_4v0 | 1 | 1 | 1 | 27.0 |
| sf | 1 | 1 | 1 | 34.3 |
| fs | 1 | 1 | 1 | 34.3 |
| ff_passives_high | 1 | 1 | 1 | 48.0 |
| ss_passives_low | 1 | 1 | 1 | 25.0 |

The gap from GPAB off to the SETOFF pulse stayed between 1.11 and 1.61 ns over
all crossings.

## Core (boot, fls, ostack)

`core_tb` drives the core's gates with ideal edges in the order nov makes them,
with the bench CMUT on OUT.

| Crossing | OUT after T1 (V) | Doubled peak (V) | Peak over T1 level | CB below VSS on the fall (V) | GPB at the end of T2 (V) | OUT at the end of T2 (V) |
|---|---|---|---|---|---|---|
| tt | 4.491 | 8.481 | 1.888 | 0.152 | 8.370 | 8.371 |
| ss_cold_5v0 | 4.991 | 9.480 | 1.900 | 0.166 | 9.368 | 9.369 |
| ff_hot_4v0 | 3.991 | 7.484 | 1.875 | 0.141 | 7.374 | 7.376 |
| sf | 4.491 | 8.480 | 1.888 | 0.155 | 8.368 | 8.370 |
| fs | 4.491 | 8.482 | 1.889 | 0.150 | 8.371 | 8.372 |
| ff_passives_high | 4.989 | 9.478 | 1.900 | 0.185 | 9.365 | 9.367 |
| ss_passives_low | 3.990 | 7.479 | 1.875 | 0.136 | 7.370 | 7.372 |

## Whole pulser with VDD_LV first

`order_tb` is the pulse bench with the other supply order (VDD_LV up in
0.3 us, then VDD from 0.5 to 1.5 us); the pulse bench itself brings VDD up
first.

| Crossing | function_ok | first_ok | Doubled peak (x VDD) | Fall (ns) | Supply width (ns) | Doubled width (ns) | hs_upsets |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1.8818 | 8.28 | 29.64 | 30.75 | 0 |
| ss_cold_5v0 | 1 | 1 | 1.8934 | 8.19 | 29.44 | 31.58 | 0 |
| ff_hot_4v0 | 1 | 1 | 1.8676 | 8.80 | 30.22 | 29.82 | 0 |
| sf | 1 | 1 | 1.8816 | 8.19 | 29.54 | 30.35 | 0 |
| fs | 1 | 1 | 1.8821 | 8.42 | 29.80 | 31.24 | 0 |
| ff_passives_high | 1 | 1 | 1.8929 | 8.66 | 29.21 | 31.99 | 0 |
| ss_passives_low | 1 | 1 | 1.8652 | 9.97 | 30.53 | 28.54 | 0 |

## Test channel (tdiv, cmp)

The trip bench runs the divider and the comparator with the sequencer's order
of DIV_RST, CMP_AZ, CMP_EN and CMP_CLK, nominal devices (no mismatch). The
search steps by 0.5 % of the setting near it, so the errors are quantised to
about 0.5 %. The comparator's own bench (`cmp_tb`) takes no VDD and was not
run at these corners.

| Crossing | Supply screen error (%) | Doubled screen error (%) | Ground trip (x VDD) | Kickback (mV) |
|---|---|---|---|---|
| tt | -0.57 | -0.57 | 0.097 | -0.009 |
| ss_cold_5v0 | -0.57 | -0.57 | 0.097 | -0.011 |
| ff_hot_4v0 | -0.07 | -0.07 | 0.102 | -0.010 |
| sf | -0.57 | -0.57 | 0.097 | -0.009 |
| fs | -0.07 | -0.07 | 0.102 | -0.009 |
| ff_passives_high | -0.57 | -0.07 | 0.097 | -0.011 |
| ss_passives_low | -0.07 | -0.07 | 0.102 | -0.010 |

Every crossing passed on these benches. The doubled phase lasts up to 31.99 ns
at ff_passives_high and 28.54 ns at ss_passives_low, inside the 27 to 33 ns
rows but wider spread than at the sign-off corners.
