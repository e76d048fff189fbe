* tsc_buf: five-transistor OTA in unity feedback, 44 nA of tail a finger
* Devices scale as in tsc_gm: one kit finger with m = mult = fingers, and one finger's junctions.

.subckt tsc_buf in out vbn vdd vss fingers=1

* tail, the tsc_gm tail unit so that vbn sets 44 nA a finger
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m={fingers} mult={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair, in side (mirror diode)
* Self-cascode of a 2/0.5 top over a 1/4 bottom, low-threshold for headroom with the input at 0.75 V at ss, 0 C.
* A plain low-threshold pair has a gain near 100 here, and the cascode raises it above 200 (gain error under 0.005).
* A longer bottom device adds gain but puts a pole at the inner node that costs 10 degrees of phase margin.
xa0 dn in a1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m={fingers} mult={fingers} ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 a1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, feedback side
xb0 out out b1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m={fingers} mult={fingers} ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1 b1 out tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
* 1/1 keeps the mirror pole near 4 MHz at 22 nA a side, with VA about 25 V
xpd dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo out dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tsc_buf
