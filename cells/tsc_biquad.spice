* tsc_biquad: godtsc top level
.subckt tsc_biquad in out vcm iref phi1 phi2 trim4 trim3 trim2 trim1 trim0 vdd vss

* bias and trim
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd vss tsc_dac
x_bias imaster icm vbn vcm vdd vss tsc_bias

* clock
x_clk phi1 phi2 p1 p1b p2 p2b vdd vss tsc_clk

* integrators
x_int1 in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd vss tsc_int1
x_int2 u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd vss tsc_int2

* output
x_sum u1 v1 sum vcm vbn vdd vss tsc_sum
x_sh sum out p1 p1b vbn vdd vss tsc_sh
.ends tsc_biquad
