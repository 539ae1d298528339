# well_forward, attempt 1: a slower M1 turn-on

Tried: M1's gate driven more slowly, so CB and CT fall over a longer time and
GPB can follow CT down on every fall.

Result: GPB's lag over CT fell to 0.29 V on the schematic core, but the
extracted fall at ss_hot took 12.15 ns against the 12 ns limit. Reverted.
