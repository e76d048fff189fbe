# Tail diode as a series stack

## What failed

To halve the mismatch that every tail shares, the vbn diode of tsc_bias went from five tail units (20/16, nf=5) to a stack of two halves of ten units each (40/16, nf=10, in series). On paper the stack has the W/L of five units at four times their area. In the bias testbench the tail of a tsc_gm finger then carried 41.8 nA at tt where the single diode gave 44.1 nA, and 5% less at ss_cold and ff_hot too.

## Cause

The kit's model does not treat two long devices in series as one device of twice the length. The lower half runs in triode with a few tens of millivolts across it, and the stack reads about 5% stronger than its W/L. The four-times-area PMOS mirror (2/16 fingers in place of 1/8) was run alone with the old diode and moved the tail by under 0.2%, so the stack is the whole error.

## Fix

Each half is 38/16 (ten 3.8 um fingers), which puts the tail at 44.5 nA at tt, 43.6 nA at ss and 45.4 nA at ff at 27 C and 1.8 V. The error scales the same way at every corner (0.950, 0.948 and 0.955 of the single diode before the fix), so the narrower fingers do not add a corner spread.
