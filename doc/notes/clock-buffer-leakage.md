# Clock buffer leakage

## What failed

tsc_clk with minimum-length inverters (L = 0.15 um) drew 128 nA of static current at ff, 1.98 V, 70 C (1.1 nA at tt), about 2% of the biquad's supply current.

## Cause

Subthreshold leakage of short-channel devices at the fast corner and high temperature.

## Fix

Every inverter uses L = 0.35 um. The static current is 16 pA at tt and 36 pA at ff_hot. The outputs still switch within 1.9 ns (10% to 90%) into 80 fF, and p1 and p1b cross within 0.8 ns at every corner because both are taken from the output of the first inverter.
