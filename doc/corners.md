# Range crossings

The sign-off corners of the specification hold VDD and VDD_LV together with the
process and temperature (slow with 4.0 V and 1.62 V, fast with 5.0 V and 1.98 V).
Legal crossings that no corner holds were run once, outside CI, with each
block's shortest bench. The corners are in `benches/crossings.toml` and
`scripts/crossings.sh BENCH...` runs them, with no mismatch. The drive path,
core and whole-pulser tables come from the schematic (the drawn core is not
used here), run before the test channel was drawn; the test channel's table
was run again on its drawn and extracted layout.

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
| tt | 1 | 1 | 1 | 34.4 |
| ss_cold_5v0 | 1 | 1 | 1 | 43.4 |
| ff_hot_4v0 | 1 | 1 | 1 | 27.1 |
| sf | 1 | 1 | 1 | 34.5 |
| fs | 1 | 1 | 1 | 34.4 |
| ff_passives_high | 1 | 1 | 1 | 48.2 |
| ss_passives_low | 1 | 1 | 1 | 25.1 |

The gap from GPAB off to the SETOFF pulse stayed between 1.11 and 1.61 ns over
all crossings.

## Core (boot, fls, ostack)

`core_tb` drives the core's gates with ideal edges in the order nov makes them,
with the bench CMUT on OUT.

| Crossing | OUT after T1 (V) | Doubled peak (V) | Peak over T1 level | CB below VSS on the fall (V) | GPB at the end of T2 (V) | OUT at the end of T2 (V) |
|---|---|---|---|---|---|---|
| tt | 4.491 | 8.456 | 1.883 | 0.152 | 8.322 | 8.333 |
| ss_cold_5v0 | 4.991 | 9.455 | 1.895 | 0.165 | 9.321 | 9.332 |
| ff_hot_4v0 | 3.991 | 7.459 | 1.869 | 0.140 | 7.325 | 7.338 |
| sf | 4.491 | 8.455 | 1.883 | 0.154 | 8.320 | 8.332 |
| fs | 4.491 | 8.458 | 1.883 | 0.149 | 8.324 | 8.334 |
| ff_passives_high | 4.990 | 9.453 | 1.895 | 0.183 | 9.321 | 9.331 |
| ss_passives_low | 3.990 | 7.454 | 1.868 | 0.135 | 7.318 | 7.333 |

## Whole pulser with VDD_LV first

`order_tb` is the pulse bench with the other supply order (VDD_LV up in
0.3 us, then VDD from 0.5 to 1.5 us); the pulse bench itself brings VDD up
first.

| Crossing | function_ok | first_ok | Doubled peak (x VDD) | Fall (ns) | Supply width (ns) | Doubled width (ns) | hs_upsets |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1.8757 | 7.51 | 29.86 | 30.41 | 0 |
| ss_cold_5v0 | 1 | 1 | 1.8880 | 7.46 | 29.65 | 31.30 | 0 |
| ff_hot_4v0 | 1 | 1 | 1.8608 | 7.94 | 30.43 | 29.47 | 0 |
| sf | 1 | 1 | 1.8755 | 7.39 | 29.75 | 29.94 | 0 |
| fs | 1 | 1 | 1.8761 | 7.66 | 30.24 | 30.93 | 0 |
| ff_passives_high | 1 | 1 | 1.8876 | 7.84 | 29.42 | 31.72 | 0 |
| ss_passives_low | 1 | 1 | 1.8581 | 9.04 | 30.80 | 28.11 | 0 |

## Test channel (tdiv, cmp)

The trip bench runs the divider and the comparator with the sequencer's order
of DIV_RST, CMP_AZ, CMP_EN and CMP_CLK, nominal devices (no mismatch). The
search steps by 0.5 % of the setting near it, so the errors are quantised to
about 0.5 %. The comparator's own bench (`cmp_tb`) takes no VDD and was not
run at these corners. The table is from `bash scripts/crossings.sh trip` with
tdiv and cmp drawn and extracted (the rest of the circuit does not enter this
bench) and the tester's k_nom of 0.0737, with the comparator's 20 uA tail
and low-threshold input switches.

| Crossing | Supply screen error (%) | Doubled screen error (%) | Ground trip (x VDD) | Kickback (mV) |
|---|---|---|---|---|
| tt | 0.43 | -0.07 | 0.102 | 0.077 |
| ss_cold_5v0 | -0.57 | -1.07 | 0.102 | 0.054 |
| ff_hot_4v0 | 1.18 | 1.17 | 0.102 | 0.069 |
| sf | -0.07 | -0.07 | 0.102 | 0.075 |
| fs | 0.43 | 0.43 | 0.102 | 0.077 |
| ff_passives_high | -0.07 | -0.07 | 0.107 | 0.082 |
| ss_passives_low | 0.43 | 0.43 | 0.102 | 0.077 |

Every crossing passed on these benches. The doubled phase lasts up to 31.72 ns
at ff_passives_high and 28.11 ns at ss_passives_low, inside the 27 to 33 ns
rows but wider spread than at the sign-off corners.

## Gate stress at the cold crossings

The stress bench was run at 5.0 V and 0 C at the skewed and fast processes,
where nodes kicked past a rail are largest, with `CORNERS=sf_cold_5v0,fs_cold_5v0,ff_cold_5v0
bash scripts/crossings.sh stress`. Every block but nov is drawn and extracted
(nov from its schematic), with the decoder and the level shifters drawn. The
sign-off corners' figures are from `signoff sim signoff/pulser.toml stress
--corner tt,ss_cold,ss_hot,ff_hot` on the same circuit. The worst device of
the drive path and of the decoder and shifters alone are given beside the
whole pulser's.

| Corner | Largest gate voltage | Device (terminals) | Drive path's worst | Decoder and shifters' worst |
|---|---|---|---|---|
| tt | 5.189 V | boot's MGP (G2B to GX) | 5.178 V, nov's XSRP (SENSE to VDD) | 5.127 V, ls_d's MP1 (Y to VDD) |
| ss_cold | 5.183 V | boot's MGP (G2B to GX) | 5.178 V, nov's XRI2 (READY_S_B to VSS) | 5.084 V, ls_g's MP1 (Y to VDD) |
| ss_hot | 5.195 V | boot's MGK (SETON to CB) | 5.174 V, nov's XCPSL1 (SETON_LOW_SLOW to VSS) | 5.099 V, ls_g's MP1 (Y to VDD) |
| ff_hot | 5.195 V | boot's MGK (SETON to CB) | 5.191 V, nov's XSN (VDD to OUT) | 5.167 V, ls_g's MP1 (Y to VDD) |
| sf_cold_5v0 | 5.186 V | nov's XNAB1 (GPAB_PRE to VSS) | the same | 5.124 V, ls_d's MP1 (Y to VDD) |
| fs_cold_5v0 | 5.191 V | nov's XCPSL1 (SETON_LOW_SLOW to VSS) | the same | 5.113 V, ls_d's MP1 (Y to VDD) |
| ff_cold_5v0 | 5.186 V | nov's XSN (VDD to OUT) | the same | 5.151 V, ls_g's MP1 (Y to VDD) |

Every gate stays at 5.2 V or less. In the shifters the worst gate is MP1's:
Y, its gate, dips below VSS as MN2 turns off, while its source is at VDD.
Extracted with the sizes now drawn it reaches 5.167 V at ff_hot, where the
schematic shifter had given 5.193 V.
