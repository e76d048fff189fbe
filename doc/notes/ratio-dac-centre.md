# Centre of the ratio DAC's range on the finger-true cells

## What failed

The plan put 77 fixed units on the DAC's output and 79 on its input diode. On the finger-true cells the range bench (`signoff sim signoff/godtsc.toml range --corner ss_cold,ff_hot`, extracted tsc_int1 with its fingers merged finger-true, the other blocks as schematic) read fc at code 31 only 1.93% over 1 kHz at ss_cold, against the 2.2% of trim_range_high. ff_hot kept 5.15% under 1 kHz at code 0. At tt the trim bench read fc 1.45% low at the default code 15 and trimmed to code 16.

## Cause

Against the total-width netlists of commit 8a78a84 (974.9 Hz at code 0 at ff_hot and 1026.1 Hz at code 31 at ss_cold on the range rows), fc fell by 2.7% at ff_hot and 0.7% at ss_cold. At code 0 the law itself gives 2.0% less current than the old DAC did (0.698 of iref on the DAC bench against 0.712), which is about 1.35% of fc. The rest, about 1.4% at ff_hot and 0.8% at ss_cold, came from the finger-true cells. Part of that is the vbn diode, whose 37.7 µm halves had shifted less than the tails at the corners (see the note on the vbn diode stack). The plan chose 77 and 79 to put the middle of the range 2.2% in current below iref, and on these cells that left the slow end short and the fast end with room to spare.

## Fix

The fixed groups are 78 units each. The span stays 1.9525 and the largest step 2.22%, and every code's current rises by 2.2%: code 0 gives 78/109 of iref and code 31 gives 109/78. The range bench reads 3.72% under 1 kHz at code 0 at ff_hot and 3.28% over it at code 31 at ss_cold. The trim bench at tt trims to code 15, the default, at -0.10%, and its ten mismatch samples trim to codes 15 and 16. The plan review's case against 78 and 78, which left ff_hot about 1.9% under 1 kHz at code 0, rested on the total-width netlists. godtsc/trim.py carries the same 78 and 78 for its secant.
