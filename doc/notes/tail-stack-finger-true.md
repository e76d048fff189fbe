# vbn diode stack in the finger-true form

## What failed

We rewrote each half of the vbn diode in tsc_bias as ten true tsc_gm tail fingers (4/16, m = mult = 10) in place of one 37.7 µm instance with ten fingers. The bias testbench then read 41.85 nA in a tsc_gm finger's tail at tt with imaster = 1 µA, where the old halves gave 44.97 nA.

## Cause

At tt the kit applies no corner shift of threshold, so the 37.7 µm did not make up for a width effect there. It made up for the stack reading about 5% stronger than its W/L (see the note on the tail diode as a series stack), and widening the halves to 40 µm gave that back. The width effect does show at the end corners. The old halves read 0.97 of the kit's corner shift against 1.03 for a tail finger, so the tail current per µA of iref spread from 3.0% under its tt value at ss_cold to 2.5% over it at ff_hot.

## Fix

The tail copy is now 13 fingers of 2/16 against 55 in the master diode (11 against 49 before). The bias testbench (`signoff sim signoff/godtsc.toml bias --corner tt,ss_cold,ff_hot`, schematic) reads a tail at 44.15 nA at tt, 39.78 nA at ss_cold and 50.89 nA at ff_hot, that is 43.7 to 44.5 nA per µA of iref, 1.0% under to 0.8% over its tt value. vcm stays within 0.927 to 0.981 V over every code, supply and temperature.
