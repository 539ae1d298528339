# Pulser model

The model computes the pulser's output from a handful of block figures, so that you can predict
loads and timings that no transistor bench ran. It is a numpy and scipy model of the two nodes
that matter, OUT (CT) and CB, with the transducer's motional arm on OUT. Its inputs are VDD, T1,
T2 and the load (static capacitance and motional arm). Its parameters come from short block
benches that the model bench runs at the same corner, on the same netlist as the pulse bench.

## Equations

Cf joins OUT and CB. Everything else on OUT is Ctop: the transducer's static capacitance, the
pad wiring, and the parasitic load of the core and the test channel (ctop_low below VDD, ctop_high
above it). CB carries its bottom plate Cbot. Charge balance at the two nodes gives

```
(Ctop + Cf) dV_OUT/dt - (Cf - Q_latch/VDD) dV_CB/dt = I_chain + I_keeper - I_stack - I_arm - I_leak
-Cf dV_OUT/dt + (Cf + Cbot) dV_CB/dt               = I_M2 - I_M1
L dI_arm/dt = V_OUT - R I_arm - V_arm,   C dV_arm/dt = I_arm
```

Each switch current is the transistors' own, read from a table of drain and gate voltage, and
each gate moves as a linear edge whose delay after its pin and 10 to 90 % time come from the drive
path. The chain (MPa and MPb) charges OUT in the supply phase. MPb then conducts from the held MID
(I_keeper) only while OUT lies a threshold below VDD, which matters when Cf is short. M2 lifts CB in
the doubled phase, and OUT follows by Cf / (Cf + Ctop), less the latch's charge Q_latch and the
leakage of NW's and GPB's resistors. Those resistors lead from OUT's side back to VDD, so the
leakage is I_leak = I_0 + G_leak (V_OUT - VDD), and a long doubled phase droops towards VDD with a
time constant of about (Cf + Ctop) / G_leak (5 us at tt). The fall has two parts: M1 drops CB, which takes OUT
back to about VDD, and the stack then empties OUT and Cf through M1. Energy is VDD times the charge
through the chain, the keeper and M2, plus the drive path's energy per pulse and the idle power
over the pulse's window.

With Ctop = 0 and no losses the doubled level is 2 VDD. `pulser.charge_sharing` gives the ideal
level and `tests/cases/test_model.py` checks the equations on known answers.

## Parameters

Every parameter is measured at the corner by a deck in `model/benches/`, which the bench runs
with the corner's header and netlist (the drawn boot, fls and ostack extracted, the rest
schematic).

| Parameter | Deck | How |
|---|---|---|
| Cf | `mim.sp` | MIM area capacitance and edge bias at the corner from two unit sizes, applied to every MIM unit and extracted capacitor between CT and CB in the netlist |
| ctop_low, ctop_high, Cbot, Q_latch, I_0, G_leak | `load.sp` | OUT and CB moved by sources through a supply phase and a lift, with Cf taken out of boot and fls; the latch is fed from a source of its own; the leakage is read with OUT held at 1.88 VDD and at 1.4 VDD |
| chain, M1, M2, stack, keeper | `chain_iv.sp`, `m1_iv.sp`, `m2_iv.sp`, `stack_iv.sp`, `keeper_iv.sp` | DC sweeps of drain and gate |
| gate edges, drive energy, idle power | `drive.sp` | decode, shifters and nov through one reference pulse, loaded by the core on its own supply |
| divider ratio k, reset injection | `divider.sp` | tdiv with the comparator as load, DIV_RST released, OUT stepped to VDD and 2 VDD |
| comparator noise | `noise.sp` | an estimate from `.noise`: the preamplifier's output noise from 1 MHz up over its gain at 1 MHz, the latch's own noise left out |

The comparator's offset is not a corner parameter. The sweep takes it from the comparator
bench's mismatch samples.

## Running it

`signoff sim signoff/pulser.toml model --corner tt` (or `make model`) runs the block benches, the
model on the reference shape (three pulses, 2.5 us apart, the least peak), then the pulse deck
and `benches/measure.py`, and prints `peak_err_pct`, the model's doubled peak against the
transistors', with the model's step, fall, supply level and energy beside the simulated ones and
the main parameters. The bench writes `parameters.json` in its run folder. The bench
`model_blocks` runs only the block benches, for the sweep. Any failed simulation, missing figure
or garbled table stops the bench with a non-zero exit. One corner takes about 80 s on one core.

`make sweep` runs the comparator bench with 20 mismatch samples at tt and `model_blocks` at tt,
ss_cold, ss_hot and ff_hot with VDD at 4.0, 4.5 and 5.0 V, then `model/sweep.py`, which writes
`doc/sweep.md` and `doc/plots/sweep.png`. T2 runs up to the sequencer's largest setting (2550 ns),
and the page gives the droop and the longest T2 that the doubled screen passes at each corner.

## Agreement

Model against the pulse deck at each corner, from `signoff sim signoff/pulser.toml model --corner
CORNER -j 1` (boot, fls and ostack extracted, the rest schematic; no mismatch).

| Corner | Peak, model (x VDD) | Peak, transistors (x VDD) | peak_err_pct | Step, model / transistors (ns) | Fall, model / transistors (ns) | Energy, model / transistors (nJ) |
|---|---|---|---|---|---|---|
| tt | 1.8613 | 1.8663 | -0.27 | 1.31 / 1.33 | 8.30 / 8.23 | 0.584 / 0.586 |
| ss_cold | 1.8720 | 1.8775 | -0.29 | 1.45 / 1.48 | 9.54 / 9.44 | 0.496 / 0.497 |
| ss_hot | 1.8675 | 1.8723 | -0.26 | 1.67 / 1.71 | 11.25 / 11.11 | 0.495 / 0.497 |
| ff_hot | 1.8475 | 1.8522 | -0.25 | 1.24 / 1.27 | 7.61 / 7.57 | 0.669 / 0.674 |

| Corner | Cf (pF) | Ctop (pF) | Cbot (pF) | Q_latch (pC) | R chain (ohm) | R M1 (ohm) | R M2 (ohm) | R stack (ohm) | k | Noise (uV rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.22 | 2.567 | 0.387 | 1.17 | 109.8 | 9.45 | 138.0 | 73.1 | 0.07538 | 256 |
| ss_cold | 22.58 | 2.587 | 0.390 | 1.04 | 115.4 | 9.48 | 145.0 | 73.7 | 0.07554 | 381 |
| ss_hot | 22.58 | 2.590 | 0.390 | 1.04 | 138.8 | 11.76 | 174.2 | 91.2 | 0.07554 | 350 |
| ff_hot | 17.98 | 2.549 | 0.383 | 1.31 | 110.1 | 9.97 | 138.1 | 76.4 | 0.07517 | 335 |

Resistances are at 0.1 V across the fully on switch, Ctop includes the 2 pF transducer, and the
noise is the `.noise` estimate at the worse of the two common modes.

The model's peak sits about 0.005 VDD under the transistors' at every corner. At tt about half
of it is CB's level at the peak: CB touches VDD there in the transistors' run and stays 14 mV
short in the model. The model leaves out the OUT sense device in nov (about 1 fF).

The planted fault `model_mpa_one_finger` (MPa drawn with one finger of 10 um) raises the chain's
resistance from 110 to 606 ohm at tt, and the model follows the transistors: supply level 0.613
against 0.615 VDD, peak 1.565 against 1.578 VDD (-0.83 %), from the same command on a patched copy.
