# Phase margin of the dump loads

## What failed

tsc_dump is a unity-feedback follower, with its dump-side gate on its own drain inside the cell. We first read its loop gain the way the stability testbench reads tsc_buf: drive u, read the dump node, and take A = T/(1 - T) from the closed-loop response T. Two things went wrong.

With the hold switch closed, the hold buffer carries u onto v1 and so onto the gm_a gates, whose current flows into the dump node. T then sat far below 1 at low frequency and A read 3.8 dB where the loop has 35 dB. The in-place readings therefore pin the transconductor inputs at vcm and leave the hold switch open.

Even so, the dump node carries only tens of fF, and the u-side gate couples u straight onto it. T does not fall below -14 to -18 dB at 1 GHz, and at the crossing this feedthrough is a large share of T. The dump node alone (phase 1 high) read 60.5 degrees at tt and 59.9 degrees at ss_cold, under the 60 degrees of the buffer_stability row.

## Fix

The stability testbench opens each dump loop between the dump-side gate and its drain and combines a voltage and a current injection there, as in R. D. Middlebrook, "The General Feedback Theorem". That wire is inside tsc_dump, so the testbench carries a copy of the cell's devices for this loop alone. The copy sits in the real steering front end (transconductor drains, switches and wire loads) and must be kept equal to the cell.

Both readings agree on the low-frequency loop gain (34.6 dB at tt) and on the crossing (12.9 MHz against 12.5 MHz, dump node alone). The opened loop reads 65.8 degrees at tt, 66.5 degrees at ss_cold and 65.0 degrees at ff_hot for the first integrator's dump node alone, about 5 degrees above the reading from u, which the testbench still prints as a cross-check.

The first opened-loop run shared one bias diode among all the copies. The 1 A current injection then reached the other copies through vbn and the voltage injection read a loop gain of -1 from 3 kHz up. Each copy now has its own bias diode.
