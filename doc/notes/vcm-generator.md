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

Note that vcm follows the trim code. At code 0 (0.75 * iref) it reads 0.888 V at ff, 70 C, and at code 31 (1.36 * iref) 1.019 V at ss, 70 C, slightly outside the window at the ends of the trim range.
