* tsc_bias: master mirror, tail bias vbn and common-mode voltage vcm
* Multi-finger junctions follow the kit's convention (0.29 um diffusions, shared between fingers).
.subckt tsc_bias imaster icm vbn vcm vdd vss

* master diode and tail copy
* 2/16 fingers at 20 nA: the per-finger W/L of a 1/8 finger at four times its area, because this
* mirror is shared by every tail and its mismatch moves every gm together
xmaster imaster imaster vdd vdd sky130_fd_pr__pfet_01v8 l=16 w=98 nf=49 ad=14.5 as=14.5 pd=114.5 ps=114.5
xcopy_bn vbn imaster vdd vdd sky130_fd_pr__pfet_01v8 l=16 w=22 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* tail bias
* Five tsc_gm tail units (4/16) share 11/49 of imaster. The 2% over 44 nA a unit makes up for
* the tails' lower drain voltage, so a tail carries 44 nA at imaster = 1 uA.
* Each half of the diode is ten tail units, so the stack has the W/L of five units and four times
* their area, which halves the share of the tail error that every tail sees alike. The halves are
* 37.7 um rather than 40 um because the kit reads the stack about 5% stronger than its W/L.
xdiode_bn_top vbn vbn bn_mid vss sky130_fd_pr__nfet_01v8 l=16 w=37.7 nf=10 ad=5.467 as=6.56 pd=42.24 ps=50.69
xdiode_bn_bot bn_mid vbn vss vss sky130_fd_pr__nfet_01v8 l=16 w=37.7 nf=10 ad=5.467 as=6.56 pd=42.24 ps=50.69
xdecap_bn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* common-mode current
* icm is a share of iref taken ahead of the trim, so vcm does not follow the code.
* 1:2 puts 125 nA into the common-mode load for 62.5 nA from the DAC.
xcm_diode icm icm vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcm_copy vcm icm vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* common mode
* An NMOS stack (five 0.42/16 in series) drifts up with temperature and the PMOS diode drifts down.
* In parallel they share 125 nA at 27 C and hold vcm within 0.92 to 0.98 V over process and 0 to 70 C,
* where either one alone spreads over 80 to 130 mV.
xcm_n1 vcm vcm cm1 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n2 cm1 vcm cm2 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n3 cm2 vcm cm3 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n4 cm3 vcm cm4 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n5 cm4 vcm vss vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_p vss vss vcm vcm sky130_fd_pr__pfet_01v8 l=16 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
xdecap_cm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends tsc_bias
