* tsc_int2: second integrator, gm_c (6 fingers) into 10 pF, held onto v2 in phase 2

.subckt tsc_int2 u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd vss

* transconductor, k21 = 6 fingers of 0.044055
xgm_c v1 vcm steer vbn vdd vss tsc_gm fingers=6

* steering switches, minimum low-threshold gates
* On-conductance is above 10 uS near vcm at ss, 0 C, so 264 nA drops under 30 mV and the current is not clipped.
xsn_u steer p1 u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump load, one finger for each transconductor finger
xdump u2 dump vbn vdd vss tsc_dump fingers=6

* Cint, four equal MIM units (2 fF/um^2 on (W + 0.15) * (L + 0.15) at the nominal corner)
* The units are trimmed to 9.85 pF in all because the buffer input, the dump load, the closed switch
* and the wires add about 0.15 pF on the integrating node at tt, and k is set by the total.
* Drawn and extracted, u2 reads 10.01 pF at tt with phase 1 closed, as u1 of the drawn tsc_int1 does
* with the summing stage on it, so the units stay as sized.
xcint1 u2 vss sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint2 u2 vss sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint3 u2 vss sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint4 u2 vss sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94

* hold buffer, 11 fingers (484 nA)
xbuf u2 hold vbn vdd vss tsc_buf fingers=11

* fixed load, 0.5 pF, that keeps the buffer's phase margin with the hold switch open
xcfix hold vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* hold switch
xhn hold p2 v2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold p2b v2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chold, 1 pF
xchold v2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends tsc_int2
