# Trim range at the end corners

## What failed

With imaster = (38 + code)/51 * iref, ff_hot trimmed to code 0 at +0.25% and ss_cold to code 30, so the range held the nominal corners with nothing to spare. Ten mismatch samples at each end corner, after the bias chain had been given four times its area, trimmed every fast part to code 0, and one of them ended at +1.93% (doc/corner_mismatch.md, the run before the span was widened).

## Cause

Two things were short at once. The untrimmed centre spreads with a sigma of 0.56% at ss_cold and 0.80% at ff_hot on mismatch. Cutting the shared bias-chain mismatch took the slow corner from about 0.85% to 0.56% but left the fast one near 0.8%, so what remains there is mostly spread among the tails and pairs of the integrating transconductors. And at one code the fast corner's centre is 1.42 times the slow one's, which the span of 1.81 in current (1.43 in fc) barely covers, so 1 kHz could not sit twice sigma inside both ends.

## Fix

The DAC has 36 fixed units of 50 in place of 38 of 51. The span is 1.86 in current, the default code 13 gives 0.98 iref, and the range bench reads fc at code 0 1.9% under 1 kHz at ff_hot and fc at code 31 1.6% over it at ss_cold, both at least twice the 0.80% sigma (rows trim_range_low and trim_range_high). The step at code 0 grows from 2.6% to 2.8% of the current. Every one of the ten samples at each end corner now trims within 1% (worst -0.84% and +0.84% at ff_hot, codes 1 and 2), and tt trims at code 13.
