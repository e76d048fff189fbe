# Worst slack of the routed phase generator

## What failed

The first timing script of the flow bench asked OpenSTA for the worst path at each library with `find_timing_paths -group_path_count 1` and printed the first path of the list. That list holds one path for each path group, and the first group was the asynchronous one (rst_n to the reset pins). The bench therefore printed the removal slack of 0.169 ns at ff, -40 C and 1.95 V, while a width input into active_width had a hold slack of 0.131 ns in the clk group. Setup was read as 198.4 ns (recovery) where the clk group gives 195.3 ns.

## Fix

flow/corner_slack.tcl now takes the least slack over every returned path and prints OpenSTA's own `worst_slack` for the same corner and check beside it. benches/flow.py fails when the two differ by more than 1 ps, and when the script did not find every flop of the routed netlist on clk. With this, the routed block reads 0.364 ns at the slow libraries and 0.128 ns at the fast ones (hold in both cases).
