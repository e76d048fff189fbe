# Common-mode voltage over process and temperature

## What failed

vcm must stay within 0.9 to 1.0 V at every corner, made from the bias current (a PTAT share of imaster). A single diode stack does not hold that window. Over ss, tt and ff at 0 C and 70 C the candidates spread as follows (current scaled with temperature):

| stack | current at 27 C | vcm range |
|---|---|---|
| two nfet_01v8 0.42/20 in series, gates tied | 200 nA | 0.913 to 1.025 V |
| two nfet_01v8 1/4 diodes stacked | 200 nA | 1.29 to 1.45 V |
| one pfet_01v8 2/2 diode | 200 nA | 0.954 to 1.081 V |

## Cause

Each process corner moves a threshold by about +/-30 mV, and stacking two devices doubles that. On top of it, an NMOS stack that reaches 0.95 V runs in moderate inversion, where a PTAT current gives a drift of about +1 mV/K. A PMOS diode at 0.95 V is in weak inversion and drifts by about -1.4 mV/K.

## Fix

tsc_bias puts the two in parallel. A long NMOS stack (five 0.42/16 devices in series, gates on vcm) and a pfet_01v8 diode (four 0.42/16 fingers, body on vcm) share 6/49 of imaster, 122 nA at 27 C. Their drifts cancel, and the process spread is that of one device. The bias testbench reads 0.959 V at tt and 0.927 to 0.976 V over ss and ff at 0 C and 70 C and 1.62 V and 1.98 V.

## vcm followed the trim code

With its current taken from imaster, vcm moved with the code. At code 0 it read 0.888 V at ff, 70 C, and at code 31 1.019 V at ss, 70 C, outside the window at the ends of the trim range. At ss, 0 C, 1.62 V and code 30 it was 1.014 V, where the mirror-side input device of tsc_gm keeps only 81 mV of drain voltage at vcm, and the whole biquad read -32.4 dBc at 90 mV of input.

The load is now fed from iref ahead of the trim. tsc_dac has a common-mode branch of 3 units (icm, 60 nA at 27 C) that is never switched, and tsc_bias mirrors it 1:2 into the stack and the PMOS diode, so they share 120 nA as before at the default code. The DAC bench reads vcm at every code, supply and temperature at each corner, and the rows vcm_window and vcm_window_high hold it within 0.9 to 1.0 V. It reads 0.925 V (ff, 70 C, 1.62 V) to 0.975 V (ss, 0 C, 1.98 V), with no change over the code. The amplitude sweep at ss_cold and code 31 is in doc/thd_sweep.md.
