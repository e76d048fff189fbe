# nfet_01v8 of 0.42/20 at the ss corner

## What failed

The DAC bench and the bias testbench stopped at ss_cold with "Transient op failed, timestep too small", every node reading nan, even the trim pins behind their 10 kOhm resistors.

## Cause

The kit's nfet_01v8 with W = 0.42 um and L = 20 um cannot be evaluated at the ss corner when its drain-source voltage is zero. A DC sweep of a lone device fails at Vds = 0 at ss, 0 C and at ss, 70 C, and works at tt and ff. A DAC branch that is switched off leaves its mirror device at exactly that point. The same device at L = 16 um, or at L = 20 um with W = 0.55 um or more, sweeps cleanly at every corner.

## Fix

Every 0.42 um device in tsc_dac and tsc_bias uses L = 16 um.
