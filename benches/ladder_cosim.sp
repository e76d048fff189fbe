* godtsc ladder clock: tsc_phase_gen in d_cosim from a 4 MHz master clock
* A deck that includes this file sets .param width and defines the model phase_gen.

.param width=8 clock_edge=10n
.param wbit4={floor(width/16)}
.param wbit3={floor(width/8)-2*floor(width/16)}
.param wbit2={floor(width/4)-2*floor(width/8)}
.param wbit1={floor(width/2)-2*floor(width/4)}
.param wbit0={width-2*floor(width/2)}

* master clock, 4 MHz with 10 ns edges, and reset released at 0.9 us with a 20 ns edge, midway between clock edges
vclk clk_src 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {125n-clock_edge} 250n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 0.88u 0 0.9u {vdd})
rrst rst_src rst 10k

* phase-1 width, held at levels through 10 kOhm
vwidth4 width4_src 0 {vdd*wbit4}
rwidth4 width4_src width4 10k
vwidth3 width3_src 0 {vdd*wbit3}
rwidth3 width3_src width3 10k
vwidth2 width2_src 0 {vdd*wbit2}
rwidth2 width2_src width2 10k
vwidth1 width1_src 0 {vdd*wbit1}
rwidth1 width1_src width1 10k
vwidth0 width0_src 0 {vdd*wbit0}
rwidth0 width0_src width0 10k

* phase generator
* Each bridge has one threshold, because an input between two thresholds would reach the flops
* as x, and 0 to x to 1 is two rising edges for Icarus.
* The bridges see their inputs only at time points. The clock's threshold sits just under the top
* of its rising edge, so it is crossed on the breakpoint at the end of the edge and every rising
* edge reaches the logic at the same place. At half the supply, an edge came up to 3.2 ns late.
* The outputs rise and fall in 2 ns, as a small buffer driving the route, then 1 kOhm into the macro.
abridge_in [rst width4 width3 width2 width1 width0] [d_rst d_width4 d_width3 d_width2 d_width1 d_width0] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
abridge_clk [clk] [d_clk] to_clock
.model to_clock adc_bridge in_low={0.999*vdd} in_high={0.999*vdd}
agen [d_rst d_width4 d_width3 d_width2 d_width1 d_width0 d_clk] [d_phi2 d_phi1] phase_gen
abridge_out [d_phi1 d_phi2] [phi1_src phi2_src] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

