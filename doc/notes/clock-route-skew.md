# Clock skew into the drawn routes

tsc_clk met its skew row (at most 1 ns between a phase and its complement) into the estimated route
loads of the schematic top level, 40 and 30 fF a phase. On the drawn macro the routes carry 60 to
80 fF a phase, and at first 38 fF of that lay between p1 and p1b. With those loads in the clock
bench the complement trailed its phase by 1.84 ns at ss_cold.

## Cause

Each clock left its block on a met4 drop straight down its own bus, and in tsc_int1, tsc_int2 and
tsc_sh the p1 and p1b buses (and p2 and p2b) are neighbours 0.7 um apart. Over 85 to 135 um of drop
a block, the pair that switches together was coupled as tightly as anything on the macro, and the
middle channel ran the four tracks 1.2 um apart in the order p1, p1b, p2, p2b. The complement also
rises one small inverter after its phase falls, through a 2 um pfet, so any extra load widens the
gap at that edge.

## Fix

Every clock now leaves its bus's bottom end on met3 for a drop of its own in the gap beside the
block, 2 um from the next, and the middle channel spreads its tracks 2.4 um apart in the order p1,
p2, p1b, p2b, so no complementary pair runs side by side. p1 to p1b fell to 6 fF. The last pfet of
each complement went from 2 to 3 um. The clock bench now loads tsc_clk with the routes as extracted,
couplings between the clock nets included, and reads 0.58 ns at ss_cold
(`signoff run signoff/tsc_clk.toml`, extracted).
