* tsc_bias: master mirror, tail bias vbn and common-mode voltage vcm
* Every kit device is written finger by finger (m = mult = fingers, junctions of one finger).
.subckt tsc_bias imaster icm vbn vcm vdd vss

* master diode and tail copy
* 2/16 fingers at 18 nA: the per-finger W/L of a 1/8 finger at four times its area, because this
* mirror is shared by every tail and its mismatch moves every gm together.
* 13 of 55 puts a tsc_gm tail at 44 nA at imaster = 1 uA. Five units alone would take 0.22 of it, but the
* vbn stack reads about 5% stronger than its W/L and a tail's drain sits lower than the diode's.
xmaster imaster imaster vdd vdd sky130_fd_pr__pfet_01v8 l=16 w=2 m=55 mult=55 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_bn vbn imaster vdd vdd sky130_fd_pr__pfet_01v8 l=16 w=2 m=13 mult=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias
* Each half of the diode is ten tsc_gm tail units (4/16), so the stack has the W/L of five units
* at four times their area, which halves the share of the tail error that every tail sees alike.
xdiode_bn_top vbn vbn bn_mid vss sky130_fd_pr__nfet_01v8 l=16 w=4 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_bn_bot bn_mid vbn vss vss sky130_fd_pr__nfet_01v8 l=16 w=4 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Two 15.655 um units give the 1.0 pF of one 22.2 um unit (the kit adds 0.15 um to each side), and
* with the vcm units they stack in one column beside the drawn rows.
xdecap_bn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.655 l=15.655 m=2 mult=2

* common-mode current
* icm is a share of iref taken ahead of the trim, so vcm does not follow the code.
* 1:2 puts 125 nA into the common-mode load for 62.5 nA from the DAC.
xcm_diode icm icm vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_copy vcm icm vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common mode
* An NMOS stack (five 0.42/16 in series) drifts up with temperature and the PMOS diode drifts down.
* In parallel they share 125 nA at 27 C and hold vcm within 0.92 to 0.98 V over process and 0 to 70 C,
* where either one alone spreads over 80 to 130 mV.
xcm_n1 vcm vcm cm1 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n2 cm1 vcm cm2 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n3 cm2 vcm cm3 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n4 cm3 vcm cm4 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n5 cm4 vcm vss vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_p vss vss vcm vcm sky130_fd_pr__pfet_01v8 l=16 w=0.42 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four 15.675 um units, the 2.0 pF of one 31.5 um unit
xdecap_cm vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.675 l=15.675 m=4 mult=4

.ends tsc_bias
