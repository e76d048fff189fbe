* tsc_ladder4: fourth-order TSC bandpass, a leapfrog of a doubly terminated LC ladder

* first resonator node: source termination (3), shunt inductor state (5), series branch current (1)
.subckt tsc_ladder_int1 in u1 v1 v2 v3 vcm p1 p1b p2 p2b vbn vdd vss

* transconductors
* One pair reads in - v1, so the input and the source termination share 3 fingers, as the equal
* terminations of the prototype want.
xgm_a in v1 steer vbn vdd vss tsc_gm fingers=3
xgm_b vcm v2 steer vbn vdd vss tsc_gm fingers=5
xgm_c vcm v3 steer vbn vdd vss tsc_gm fingers=1

* steering switches, as in tsc_int1 (9 fingers, 400 nA at most)
xsn_u steer p1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump load, one finger for each transconductor finger
xdump u1 dump vbn vdd vss tsc_dump fingers=9

* Cint, four MIM units
* The units are those of tsc_int1, 9.83 pF in all, because the same 9-finger dump load, buffer and
* switches add about 0.17 pF on u1.
xcint1 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint2 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint3 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint4 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91

* hold buffer
* 11 fingers as in tsc_int1. v1 drives 12 pair fingers and three routes here, against 10 in the biquad.
xbuf u1 hold vbn vdd vss tsc_buf fingers=11
xcfix hold vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* hold switch and Chold, 1 pF
xhn hold p2 v1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold p2b v1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
cw_steer steer vss 20f
cw_dump dump vss 10f
cw_u1 u1 vss 20f
cw_hold hold vss 10f

.ends tsc_ladder_int1

* series branch current: coupling from v1 and load termination (3), series capacitor state (5)
.subckt tsc_ladder_int3 u3 v3 v1 v4 vcm p1 p1b p2 p2b vbn vdd vss

* transconductors
* One pair reads v1 - v3, because the coupling from the first node and the load termination
* are both 3 fingers.
xgm_a v1 v3 steer vbn vdd vss tsc_gm fingers=3
xgm_b vcm v4 steer vbn vdd vss tsc_gm fingers=5

* steering switches (8 fingers, 350 nA at most)
xsn_u steer p1 u3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump load
xdump u3 dump vbn vdd vss tsc_dump fingers=8

* Cint, four MIM units
* 9.75 pF in all: the 8-finger dump load puts a little less on u3 than the 9-finger one on u1, and the
* summing stage's second input finger, drawn, about 0.09 pF more.
xcint1 u3 vss sky130_fd_pr__cap_mim_m3_1 w=34.76 l=34.76
xcint2 u3 vss sky130_fd_pr__cap_mim_m3_1 w=34.76 l=34.76
xcint3 u3 vss sky130_fd_pr__cap_mim_m3_1 w=34.76 l=34.76
xcint4 u3 vss sky130_fd_pr__cap_mim_m3_1 w=34.76 l=34.76

* hold buffer
xbuf u3 hold vbn vdd vss tsc_buf fingers=11
xcfix hold vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* hold switch and Chold, 1 pF
xhn hold p2 v3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold p2b v3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold v3 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
cw_steer steer vss 15f
cw_dump dump vss 10f
cw_u3 u3 vss 20f
cw_hold hold vss 10f

.ends tsc_ladder_int3

.subckt tsc_ladder4 in out vcm iref phi1 phi2 trim4 trim3 trim2 trim1 trim0 vdd vss

* bias and trim
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd vss tsc_dac
x_bias imaster icm vbn vcm vdd vss tsc_bias

* clock
x_clk phi1 phi2 p1 p1b p2 p2b vdd vss tsc_clk

* shunt resonator
* The inductor states are tsc_int2 as it stands (6 fingers from v1 and v3), and the first node
* reads them back with 5, so each tank product is 30 fingers squared, as in the biquad.
x_int1 in u1 v1 v2 v3 vcm p1 p1b p2 p2b vbn vdd vss tsc_ladder_int1
x_int2 u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd vss tsc_int2

* series resonator
x_int3 u3 v3 v1 v4 vcm p1 p1b p2 p2b vbn vdd vss tsc_ladder_int3
x_int4 u4 v4 v3 vcm p1 p1b p2 p2b vbn vdd vss tsc_int2

* output, (u3 + v3)/3 held for the period
x_sum u3 v3 sum vcm vbn vdd vss tsc_sum
x_sh sum out p1 p1b vbn vdd vss tsc_sh

* estimated wire loads of the top-level routes
* Four integrators in a row double the clock and bias runs of tsc_biquad.
cw_vbn vbn vss 100f
cw_vcm vcm vss 100f
cw_p1 p1 vss 70f
cw_p1b p1b vss 70f
cw_p2 p2 vss 50f
cw_p2b p2b vss 50f
cw_v1 v1 vss 30f
cw_v2 v2 vss 15f
cw_v3 v3 vss 30f
cw_v4 v4 vss 15f
cw_u3 u3 vss 10f
cw_out out vss 20f
.ends tsc_ladder4
