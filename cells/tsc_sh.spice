* tsc_sh: output sample-and-hold, sampled at the fall of phase 1 and held for the period
.subckt tsc_sh sum out p1 p1b vbn vdd vss

* track buffer
* 24 fingers give 11 to 13 uS over the corners (1.1 uA), so the hold settles with 0.15 us.
* The fixed 0.5 pF keeps 75 degrees of phase margin while the switch is open.
xbuf_track sum track vbn vdd vss tsc_buf fingers=24
xcfix_track track vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sample switch, closed in phase 1
* 1 um low-threshold devices conduct near vcm at ss, 0 C, 1.62 V, and leave a pedestal under 0.1 mV.
xsw_n track p1 hold vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_p track p1b hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitor, 1 pF
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* output buffer
* The next stage may be a 2 pF sampling capacitor switched onto out in phase 2, which would pull
* a bare hold capacitor down, so out is driven by a second buffer for the whole period.
* 24 fingers settle 2.5 pF with 0.2 us, and the fixed 0.5 pF holds the phase margin with no load.
xbuf_out hold out vbn vdd vss tsc_buf fingers=24
xcfix_out out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends tsc_sh
