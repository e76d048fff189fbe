# Untrimmed centre spread

## What failed

The stretch row untrimmed_spread asks for the centre at the default code within 15% of 1 kHz at every corner, before trim. It is missed at both end corners in every version of the circuit so far.

| Attempt | Change | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 1 | first whole biquad (DAC of 38 fixed units of 51, default code 13 at 1.0 iref) | -15.1% | +20.6% | signoff run in CI on commit 4ca6a73 |
| 2 | bias chain of tsc_bias at four times its area, same DAC | -13.5% to -15.4% | +20.3% to +23.1% | `make corner-mismatch`, ten samples each, DAC of 38 units (doc/corner_mismatch.md) |
| 3 | DAC of 36 fixed units of 50, default code 13 at 0.98 iref, which centres the two corners in ln fc | -15.7% | +19.8% | `signoff sim signoff/godtsc.toml trim --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8` on commit 2e374d0 |

The best figure is the third, +19.8% at ff_hot. With the final DAC of 34 fixed units of 48 and the extracted tsc_int1, the CI run of commit 812a460 reads -15.8% at ss_cold and +20.8% at ff_hot, and that of commit e79efb0 (fingers merged) -15.4% and +20.1%.

## Cause

The spread between the end corners at one code is a ratio of 1.42 in fc. The kit's MIM corners move Cint by +11.5% and -11.1% (2.231 and 1.778 fF/um^2 against 2.00), which alone is a ratio of 1.25. At 27 C and 1.8 V the gm of one tsc_gm finger at a fixed 44 nA is 0.2078 uS at ss and 0.2315 uS at ff (gm_dc bench), because the pair runs in moderate inversion where gm/ID follows the mobility, and the tail mirror adds about 2% each way. Even with the default code placed exactly between the corners, they sit near +/-17.5%.

## Fix

None within this architecture. Meeting 15% would need a transconductance that tracks the MIM capacitance, or pairs in deep weak inversion, where gm/ID stops depending on mobility, at several times the area and current. The trim range covers the spread instead (rows trim_range_low and trim_range_high), and the row stays listed as missed with its best figure.
