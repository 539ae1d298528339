# well_forward, attempt 4: MWb of 80 um

Tried: MWb, which ties NW to OUT in the doubled phase, from 40 to 80 um and
drawn, so NW and with it GPB follow OUT down faster on the fall.

Result (stress bench, 5.0 V, extracted core): GPB's lag fell by 10 to 15 mV, to
0.367 to 0.384 V, and VDD into NW after a doubled phase from 0.340 to 0.336 V at
ff_hot; energy at tt rose from 0.5851 to 0.5867 nJ and the peak fell from 1.867
to 1.864 VDD. Kept, but the row is still missed. At ff_hot the comparator's
latch drain at the strobe (0.371 V) and VDD into NW (0.336 V) also stand above
0.3 V, and no change to the core reaches them, so the row stands as out of
reach.
