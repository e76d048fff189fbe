* tsc_bias: master mirror, tail bias vbn and common-mode voltage vcm
* Multi-finger junctions follow the kit's convention (0.29 um diffusions, shared between fingers).
.subckt tsc_bias imaster vbn vcm vdd vss

* master diode and copies
* 1/8 fingers at 20 nA: the long channel keeps each copy within 0.5% over its drain swing
xmaster imaster imaster vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=49 nf=49 ad=7.25 as=7.25 pd=64.5 ps=64.5
xcopy_bn vbn imaster vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=11 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48
xcopy_cm vcm imaster vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* tail bias
* Five tsc_gm tail units (4/16) share 11/49 of imaster. The 2% over 44 nA a unit makes up for
* the tails' lower drain voltage, so a tail carries 44 nA at imaster = 1 uA.
xdiode_bn vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=16 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xdecap_bn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* common mode
* An NMOS stack (five 0.42/16 in series) drifts up with temperature and the PMOS diode drifts down.
* In parallel they share 6/49 of imaster and hold vcm within 0.92 to 0.98 V over process and 0 to 70 C,
* where either one alone spreads over 80 to 130 mV.
xcm_n1 vcm vcm cm1 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n2 cm1 vcm cm2 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n3 cm2 vcm cm3 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n4 cm3 vcm cm4 vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_n5 cm4 vcm vss vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_p vss vss vcm vcm sky130_fd_pr__pfet_01v8 l=16 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
xdecap_cm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends tsc_bias
