# Mismatch of the trim DAC's unit in the finger-true form

## What failed

Written finger-true (one 0.42/16 kit instance with m = mult = 8), the old DAC unit of eight fingers gives about 1.6% sigma in current at the ratio DAC's 10 nA a unit. The ratio DAC needs 1% to stay monotonic with a small DNL. Written as one 3.36 µm instance, as before, the same unit read 1.0%.

## Cause

The kit's nfet_01v8 adds its mismatch draw to the corner shift of threshold, and then scales both by (0.035·7/w + 0.965). A 0.42 µm finger therefore draws 1.55 times the threshold sigma that 1/√(l·w·mult) alone gives, where a 3.36 µm instance draws 1.04 times. The pfet_01v8 adds its draw after the scaling, so its fingers are not affected.

## Fix

A unit is one 4/20 finger. Its threshold sigma is 3.356 mV/√80 × 1.03 = 0.39 mV, and at gm/ID ≈ 23.5 (gm/ID tables, 10 nA at L = 20 µm) that is 0.9% in current. A scratch deck of 60 separate units at 10 nA read 0.86% and 0.93% with two seeds. The reference mirror and the PMOS copy use the same finger size. We reran the deck that `signoff sim signoff/godtsc.toml dac --corner tt` writes with the kit's mismatch switched on, for seeds 1 to 30, because the DAC rows have no samples. imaster at code 15 spread by 0.55% of iref, the worst DNL was 0.11 LSB and every sample was monotonic.
