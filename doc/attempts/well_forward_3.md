# well_forward, attempt 3: a MOS capacitor from GPB to CT

Tried: a thick-oxide MOS capacitor, gate on GPB and body and diffusions at CT,
10 by 2 um and 20 by 4 um, to couple GPB to CT on the fall.

Result: GPB's excess over CT at tt (pulse bench, schematic core) fell only from
0.261 V to 0.256 and 0.250 V. NW itself lags OUT by 0.16 V through MWb while M1
drops CB, and GPB is dragged with NW by MPb's gate. Not kept.
