* tsc_int1: first integrator, gm_a (4 fingers) and gm_b (5 fingers) into 10 pF, held onto v1 in phase 2

.subckt tsc_int1 in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd vss

* transconductors, k11 = 4 and k12 = 5 fingers of 0.044055
xgm_a in v1 steer vbn vdd vss tsc_gm fingers=4
xgm_b vcm v2 steer vbn vdd vss tsc_gm fingers=5

* steering switches, minimum low-threshold gates
* On-conductance is above 10 uS near vcm at ss, 0 C, so 400 nA drops under 40 mV and the current is not clipped.
xsn_u steer p1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump load, one finger for each transconductor finger
xdump u1 dump vbn vdd vss tsc_dump fingers=9

* Cint, four equal MIM units (2 fF/um^2 on (W + 0.15) * (L + 0.15) at the nominal corner)
* The units are trimmed to 9.62 pF in all because the buffer input, the dump load, the closed switch,
* the wiring and the summing stage's two input fingers load the integrating node too, and k is set by
* the total. With the drawn blocks, u1 then carries the 10.01 pF that u2 does, so k21/k11 stays 6/4.
xcint1 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.53 l=34.53
xcint2 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.53 l=34.53
xcint3 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.53 l=34.53
xcint4 u1 vss sky130_fd_pr__cap_mim_m3_1 w=34.53 l=34.53

* hold buffer, 11 fingers (484 nA)
xbuf u1 hold vbn vdd vss tsc_buf fingers=11

* fixed load, 0.5 pF, that keeps the buffer's phase margin with the hold switch open
xcfix hold vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* hold switch
xhn hold p2 v1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold p2b v1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chold, 1 pF
xchold v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends tsc_int1
