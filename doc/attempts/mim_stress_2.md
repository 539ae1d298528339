# mim_stress, attempt 2: a dummy PMOS driven by an inverter of GPAB

Tried: a 10 to 30 um dummy PMOS on MID whose gate is the inverse of GPAB, so it
takes back the channel charge that MPa gives to MID as it turns off.

Result: the charge was taken back, but the dummy's gate sat at VSS through the
doubled phase while its well (NW) followed OUT to 9.4 V, far past the gate
rating (stress bench, 5.0 V). Reverted.
