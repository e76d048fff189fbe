* tsc_gm: transconductor finger, 44 nA tail, gm 0.22 uS a finger
* Every device is one kit finger with m = mult = fingers, so gm scales with the finger count at every corner and each finger
* keeps its own corner shift of threshold and its own mismatch, as the drawn fingers do.
* Junctions are one finger's with its own 0.29 um end diffusions (ad = as = 0.29*w, pd = ps = 2*(w + 0.29)),
* which the kit multiplies by m; they err a little high against shared diffusions.

.subckt tsc_gm inp inn out vbn vdd vss fingers=1
* The finger count is not called nf, because the kit's subcircuits declare an nf of their own,
* which m={nf} and mult={nf} would read (1).

* tail
* 4/16 in weak inversion: about 60 mV of Vdsat. The unit was widened from 2 um while the fingers were one wide
* instance, whose corner shift of threshold depends on its total width. Written finger-true, every finger count
* shifts alike, and the unit stays 4/16 because the vbn diode of tsc_bias is built from it.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m={fingers} mult={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair, inp side (mirror diode)
* Each side is a self-cascode stack: a 1/0.5 top over four 0.42/16 devices, all low-threshold.
* The 0.42/64 composite gives gm/ID about 10 at 22 nA, and the short top lifts gm/gds from 260 to about 710.
* The top is kept small because the dump load's gates sit on the integrating node.
* Regular-threshold devices leave the tail under 50 mV at ss, 0 C, 1.62 V with the inputs at 0.75 V.
xa0 dn inp a1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 a1 inp a2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 a2 inp a3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 a3 inp a4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 a4 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair, inn side (output)
xb0 out inn b1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 b1 inn b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 b2 inn b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 b3 inn b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 b4 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror
* 1/8: |Vgs| 1.05 V at ss, 0 C, VA about 75 V, mirror pole near 0.6 MHz
xpd dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo out dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tsc_gm
