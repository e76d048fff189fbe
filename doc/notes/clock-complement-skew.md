# Complement skew of the drawn clock buffers

The first drawing of tsc_clk met every row. Still, p1b trailed p1 at the end of phase 1 by 0.79 ns
at ss_cold on the extraction, against 0.50 ns on the schematic and a row of at most 1 ns, so the
drawing had used up more than half of the margin.

## Cause

p1b comes through one more small inverter than p1, and its inner node m1 sets that extra delay.
In the channel the m1 bus ran next to n1, which swings the other way at the same time, so the
2.6 fF between them counted about twice. The m1 bus also reached over the strips between the n
and p halves of its stage. In all m1 carried 7.0 fF of extracted wiring.

## Fix

The channel now puts n2, which is quiet at phase 1's edges, between n1 and m1, and the strips of
each phase are ordered so that both stages of the complement sit next to the nwell's edge. m1
carries 4.5 fF, and the skew reads 0.67 ns at ss_cold, 0.32 ns at tt and 0.19 ns at ff_hot
(`signoff run signoff/tsc_clk.toml`, extracted). Most of what is left is the complement's 2 um
pfet pulling p1b up against the 1 um nfet that pulls p1 down. The bench gives p1 and p1b equal
route estimates, so the top level should keep the p1b route no longer than the p1 route.
