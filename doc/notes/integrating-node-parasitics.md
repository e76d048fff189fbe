# Capacitance on the integrating node

## What failed

With Cint drawn as four 2.5 pF MIM units, tsc_int1 stepped 0.965 of the expected k * 10 mV a period at tt once the transconductors' offset was taken out, and tsc_int2 0.978.

## Cause

An AC current into the integrating node with phase 1 closed shows 10.45 pF on u1 and 10.34 pF on u2. The dump load's input gates (9 or 6 fingers of 0.42/64 stacks), the hold buffer's input pair, the closed steering switch and the estimated 20 fF of wire add 0.45 pF and 0.34 pF. Much of the gate area is bootstrapped by the pair's source, but the gate-to-bulk part is not. Left alone this lowers fc by some 4% and uses up DAC range that the ss, cap-high corner needs.

## Fix

The MIM units are sized so that the total is 10 pF at tt: 34.4 um square in tsc_int1 (9.55 pF) and 34.6 um square in tsc_int2 (9.66 pF). The same AC test now reads 10.00 pF on both nodes. The summing stage adds one more finger and 10 fF of top-level wire on u1, about 0.5%, which we leave to trim. The parasitic part does not follow the MIM corner, so the kit's cap-high corner moves the total by a little less than 12%.
