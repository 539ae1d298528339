# well_forward, attempt 2: a wider latch PMOS

Tried: the latch PMOS that pulls GPB with CT (XMLP1) from 4 to 6 um, to drag
GPB down with CT on the fall.

Result: GPB's lag fell only a little (stress bench, 5.0 V). GPB's load is mostly
MPb's 100 um gate over the switched n-well, which the latch cannot outpull.
