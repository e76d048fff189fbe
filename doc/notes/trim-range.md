# Trim range at the end corners

## What failed

With imaster = (38 + code)/51 * iref, ff_hot trimmed to code 0 at +0.25% and ss_cold to code 30, so the range held the nominal corners with nothing to spare. Ten mismatch samples at each end corner, after the bias chain had been given four times its area, trimmed every fast part to code 0, and one of them ended at +1.93% (doc/corner_mismatch.md, the run before the span was widened).

## Cause

Two things were short at once. The untrimmed centre spreads with a sigma of 0.56% at ss_cold and 0.80% at ff_hot on mismatch. Cutting the shared bias-chain mismatch took the slow corner from about 0.85% to 0.56% but left the fast one near 0.8%, so what remains there is mostly spread among the tails and pairs of the integrating transconductors. And at one code the fast corner's centre is 1.42 times the slow one's, which the span of 1.81 in current (1.43 in fc) barely covers, so 1 kHz could not sit twice sigma inside both ends.

## Fix

The DAC first went to 36 fixed units of 50, which was enough on the schematic (all 20 samples met), but with the drawn core the range bench read only 0.86% above 1 kHz at code 31 at ss_cold. The DAC now has 34 fixed units of 48. The span is 1.91 in current, the default code 13 gives 0.98 iref, and with the drawn core the range bench reads fc at code 0 2.51% under 1 kHz at ff_hot and fc at code 31 2.61% over it at ss_cold (rows trim_range_low and trim_range_high, at least 2.2%). The step at code 0 is 2.9% of the current. Every one of the ten samples at each end corner trims within 1%, on the schematic and with the drawn core (doc/corner_mismatch.md).

## Later

The linear DAC's step was largest at code 0, where the fast corner trims, and half a step there took 0.98% of the 1%. tsc_dac is now a ratio DAC with an even relative step and a span of 1.95 (doc/notes/ratio-dac-centre.md).
