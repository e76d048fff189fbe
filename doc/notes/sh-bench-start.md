# Sample-and-hold bench read its rest in the first hold period

The first tsc_sh block bench (benches/sh.sp) took its rest values at the end of the first
clock period. On the extracted cell at ss_cold the held error read -0.98%, and adding a second copy
of the cell to the deck, which only shares vbn, moved it to -0.93%.

The operating point leaves the hold node at its leakage balance with the switch open. After the first
sample it still drifts by about 0.05 mV over that hold period, and every later period repeats within a
few µV. On a 60 mV signal the first period's drift is 0.1% of held error.

The bench now starts moving the sum one period later and reads its rest at the end of the second
period. The held error at ss_cold then reads -0.80% on the extraction, with or without the second copy.
