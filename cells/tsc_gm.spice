* tsc_gm: transconductor finger, 44 nA tail, gm 0.22 uS a finger
* Every device is one kit device with nf fingers and W = nf * unit, so gm scales with nf (exactly at tt).
* Junctions count each finger with its own 0.29 um end diffusions (ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf)),
* which keeps them proportional to nf and errs a little high against shared diffusions.

.subckt tsc_gm inp inn out vbn vdd vss nf=1

* tail
* 4/16 in weak inversion: about 60 mV of Vdsat, and wide enough that the kit's width-dependent corner shift of the
* threshold moves the nf=1 to nf=4 gm ratio by only 1%
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w={nf*4} l=16 nf={nf} ad={nf*1.16} as={nf*1.16} pd={nf*8.58} ps={nf*8.58}

* pair, inp side (mirror diode)
* Each side is a self-cascode stack: a 1/0.5 top over four 0.42/16 devices, all low-threshold.
* The 0.42/64 composite gives gm/ID about 10 at 22 nA, and the short top lifts gm/gds from 260 to about 710.
* The top is kept small because the dump load's gates sit on the integrating node.
* Regular-threshold devices leave the tail under 50 mV at ss, 0 C, 1.62 V with the inputs at 0.75 V.
xa0 dn inp a1 vss sky130_fd_pr__nfet_01v8_lvt w={nf*1} l=0.5 nf={nf} ad={nf*0.29} as={nf*0.29} pd={nf*2.58} ps={nf*2.58}
xa1 a1 inp a2 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xa2 a2 inp a3 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xa3 a3 inp a4 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xa4 a4 inp tail vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}

* pair, inn side (output)
xb0 out inn b1 vss sky130_fd_pr__nfet_01v8_lvt w={nf*1} l=0.5 nf={nf} ad={nf*0.29} as={nf*0.29} pd={nf*2.58} ps={nf*2.58}
xb1 b1 inn b2 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xb2 b2 inn b3 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xb3 b3 inn b4 vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}
xb4 b4 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={nf*0.42} l=16 nf={nf} ad={nf*0.1218} as={nf*0.1218} pd={nf*1.42} ps={nf*1.42}

* mirror
* 1/8: |Vgs| 1.05 V at ss, 0 C, VA about 75 V, mirror pole near 0.6 MHz
xpd dn dn vdd vdd sky130_fd_pr__pfet_01v8 w={nf*1} l=8 nf={nf} ad={nf*0.29} as={nf*0.29} pd={nf*2.58} ps={nf*2.58}
xpo out dn vdd vdd sky130_fd_pr__pfet_01v8 w={nf*1} l=8 nf={nf} ad={nf*0.29} as={nf*0.29} pd={nf*2.58} ps={nf*2.58}

.ends tsc_gm
