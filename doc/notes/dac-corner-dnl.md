# Trim DAC linearity at the process corners

## What failed

The first tsc_dac had units of four 0.42/16 fingers, each branch one kit device with nf set (4 fingers for the LSB up to 204 for the 51-unit input diode). Without mismatch the DAC bench read a worst DNL of 0.0007 LSB at tt, but 0.153 LSB at ss_cold and 0.132 LSB at ff_hot, all of it at the major carries (15 to 16 worst).

## Cause

The kit scales its corner shift of threshold with (0.035 * 7/w + 0.965), where w is the total width of the instance (see the note on finger scaling at the process corners). The 1-unit branch (w = 1.68 um) gets a factor of 1.11 and the 51-unit diode (w = 85.7 um) 0.97, so at ss the LSB branch carries 4% less per unit than the average, and at ff more.

## Fix

A unit is now eight 0.42/16 fingers (w = 3.36 um for the LSB), which halves the spread of the width factor. The worst DNL without mismatch is 0.080 LSB at ss_cold and 0.068 LSB at ff_hot, and 0.028 to 0.074 LSB on ten mismatch samples at tt. One device a unit would remove the term, but it would put 120 devices into every whole-biquad run.

The eight-finger unit also lowers the unit mismatch to about 1.0% (1.7% with four fingers), at the cost of about 6500 um^2 of gate and some 38 pF on the iref node, which settles with about 1.5 us.
