# Finger scaling at the process corners

## What failed

Every device in tsc_gm is one kit device with W = nf * unit and nf fingers, so the gm of nf fingers should be exactly nf times that of one. That holds at tt (gm_ratio_nf4 = 0.99997), but with a 2/16 tail unit the ratio was 1.018 at ss_cold and 0.985 at ff_hot.

## Cause

The kit's corner models shift the threshold by an amount scaled with (0.035 * 7/w + 0.965), where w is the instance width, that is the total width of all fingers. A tail of one finger (2 um) and one of four (8 um) therefore get different corner shifts, and in weak inversion a few millivolts move the current by a percent or two. The kit's mismatch term uses the total width too, which is what we want.

## Fix

The tail unit is 4/16, so the width term is smaller. The ratio is now 1.0105 at ss_cold and 0.991 at ff_hot. The error is largest between one finger and several. Between the integrating transconductors (4, 5 and 6 fingers) it stays well under 0.5%, and the summing stage (1, 1 and 3 fingers) sees about 0.7%. Going further would take one device per finger, which costs simulation time in every whole-biquad run.

## Later

The cells are now finger-true: each finger count is one instance of the finger's width with m = mult = nf, so one finger and several get the same corner shift and gm_ratio_nf4 reads 1 at every corner (doc/notes/finger-true-netlists.md). The 4/16 unit stays because the vbn diode of tsc_bias is built from it.
