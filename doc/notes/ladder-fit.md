# Fourth-order fit of the ladder's held output

## What failed

A fourth-order difference equation with a free quartic numerator, fitted to a 10 mV step, read the centre of synthesized records of the ideal ladder (random initial state of 1 mV rms) with an rms error of 2.0% over six records at 36 samples and 2 uV rms of noise a sample, and 5.1% at 56 samples and 10 uV. The fit did find a lower output error than the true H(z) gave, so the record itself held too little to place two close pole pairs.

## Fix

The numerator keeps the double zero at z = 1 that both tank state integrators put there, so only a quadratic is free. On the same records that cut the rms error to 0.02% and 0.11%. For a given denominator the output is linear in that quadratic, the initial state and the offset, and only the four denominator coefficients are searched, from starts on the ideal ladder at several scales. The drive is a seeded random sequence of plus and minus 20 mV, one level a period, which excites both pole pairs better than a step. On the transistor ladder at ss_cold with a 10 mV drive, 44 and 56 samples read the centre 0.3% apart.

## Start-up period

The first held sample after reset also carries a fast start-up move that is none of the ladder's four modes. With only one period dropped, the width-6 record at ss_cold could not be fitted with stable poles (15 uV rms of misfit), and at tt the same record read the centre at 795.7 Hz. Dropping a second period gave 2 uV of misfit at ss_cold, and at tt a refit of the stored records read 757.4 Hz with 0.9 uV, which puts the tuning within 0.6% of the ideal ladder. The bench now drops two periods after reset.
