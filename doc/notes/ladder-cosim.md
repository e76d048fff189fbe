# tsc_phase_gen in d_cosim

## What failed

Three things stopped the phase generator from driving the ladder in ngspice's d_cosim with Icarus.

- Compiled without a time scale, the logic never moved. The shim counts Icarus ticks in the simulator's time unit, which is 1 s by default, so a transient of a few milliseconds never made up one tick.
- With the adc_bridge thresholds at 30% and 70% of the supply, the period came out irregular. During a 10 ns clock edge the bridge gives an unknown level, and Icarus takes both 0 to x and x to 1 as rising edges, so the counter stepped twice on some edges.
- The usual operating point, `alterparam` and `reset` before the transient ended with "This VVP simulation has already run and can not be reused". A VVP simulation can't be restarted within one ngspice session.

## Fix

benches/ladder_phase_gen.v sets `timescale 1ns / 1ps` and wraps tsc_phase_gen in one input and one output vector. The shim takes the first node in each bracket of the instance as the top bit. The reset and width inputs go through a bridge with a single threshold at half the supply. The ladder bench runs the operating point as an ngspice run of its own, reads vcm from it, and passes it to the transient deck as `vic`.

The bridges see their inputs only at the simulator's time points. In a run of 61 periods at ss_cold with the clock threshold at half the supply, two phase-1 edges came 3.2 ns late, when another breakpoint moved the steps near a clock edge. That is 0.2% of a 1.5 us phase 1 for one period. The clock jitter was not what spoiled the first ss_cold fit (see the note on the ladder fit), but it adds error to every record. The clock now has a bridge of its own whose threshold is 99.9% of the supply, so the rising edge is crossed on the breakpoint at the end of the 10 ns edge. In a test deck of the phase generator alone, the worst period then moved by 0.24 ns. The logic uses only the rising clock edge, so the late falling threshold does no harm. The bench accepts 1 ns and reports the median phase-1 width of every run.

## Processor time and the every-corner rows

With the phase generator in the loop a ladder period cost about 7 s of processor time, against about 0.5 s with pulse sources, because every one of the 320 master-clock edges a period forces a burst of time points. Three widths at every corner would have taken about 50 processor-minutes of CI. A digital master clock (an XSPICE d_osc straight into the logic) cut the cost by a factor of seven, but at ss_cold ngspice then rejected the time step that ended on each falling edge of phase 1 and stepped back, and the Icarus shim, which can't go back in time, reported "time reversal" at 3.125 us and at every period after it. So the run with tsc_phase_gen in the loop keeps the analog master clock and runs at tt only (ladder_cosim), and the rows at every corner come from the same bench with pulse sources for phi1 and phi2 (20 ns edges through 1 kOhm, as in the biquad's benches), at 148 s a corner.
