# Hold-switch noise above 1 GHz

## What failed

The noise bench first swept .noise from 1 Hz to 1 GHz and refused any sampled spectrum with more than 10% of its variance estimated above the top of the sweep. At ff_hot the thermal noise of the output hold's switch (tsc_sh, xsw_n and xsw_p) was still nearly level at 100 MHz, and 16% of its variance lay above 1 GHz, so the bench stopped there. At tt the same share was 5%, and at ss_cold 1%.

## Cause

The closed switch sits between the track buffer's output and the 1 pF hold, and in the band of the switch's own noise the buffer's output is held only by its fixed 0.5 pF. The switch therefore sees about 0.33 pF in series, and at ff_hot its on-resistance puts that corner near 300 MHz. Its sampled share is also below kT/C of the hold (32 uV against 64 uV at tt) for the same reason.

## Fix

The sweep now reaches 10 GHz, where every sampled spectrum keeps under 2% of its variance above the top. To keep the fold fast, the images of the first 200 clock multiples are summed one by one, and above 5 MHz the sum is taken as an integral with two images a clock and the window's sin^2 at its mean of 1/2. A spectrum that still has not rolled off at its top fails the bench.
