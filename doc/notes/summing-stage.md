# Summing stage gain and speed

## What failed

With the load as one tsc_gm of nf=3, the sum testbench read a gain of 1/3 within 0.6% at tt but 1.65% low at ss_cold. The summing node also settles far slower than planned: its time constant is 0.35 to 0.41 us over the corners against 0.1 us, and its single-pole capacitance is about 220 fF against 70 fF.

## Cause

The gain error is the kit's width-dependent corner shift of threshold (see the note on finger scaling at the process corners), which treats a 3-finger device differently from three single fingers.

The capacitance comes from the gates on the node. The diode-connected load puts the inn side of three tsc_gm fingers on it (each a 2/4 over four 0.42/16 low-threshold devices), and the track buffer of tsc_sh, a tsc_buf of 24 fingers, adds about 100 fF. The input fingers' own mirror pole (about 0.6 MHz) adds to the delay from u1 and v1.

## Fix

The load is three repeated 1-finger instances, which brings the gain to within 0.5% to 0.76% of 1/3 at every corner and supply and temperature crossing. It costs 24 devices in every whole-biquad run.

The time constant is not fixed. Reaching 70 fF would take smaller gates in tsc_gm and tsc_buf or a track buffer under 10 uS. The lag shifts the numerator zero of the held output slightly but changes the magnitude at the centre by less than 0.01 dB, and the trim fit keeps its numerator free.

We keep the time constant and hold it with the row sum_lag, at most 0.5 us (a quarter of phase 1) at every corner. The row reads 0.35 to 0.41 us. A slower node would start to leave part of the last phase-1 step out of the held sample, so the row catches a change to the summing stage or the track buffer that adds gate capacitance.
