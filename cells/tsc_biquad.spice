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

* estimated wire loads of the top-level routes
cw_vbn vbn vss 60f
cw_vcm vcm vss 60f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_v1 v1 vss 20f
cw_v2 v2 vss 15f
cw_u1 u1 vss 10f
cw_out out vss 20f
.ends tsc_biquad
