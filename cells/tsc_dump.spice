* tsc_dump: dump load that holds the steering node at U while a transconductor is switched away
.subckt tsc_dump u dump vbn vdd vss fingers=1
* Devices scale as in tsc_gm: one kit finger with m = mult = fingers, and one finger's junctions.

* tail, the tsc_gm unit, so vbn sets 44 nA a finger
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m={fingers} mult={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair, diode-connected on the dump side
* The pair's source follows the dump current, and the gate on u couples that move into the integrating
* node all through phase 2, where the hold buffer copies it. A tsc_gm finger here moved u by 0.03 of the
* dump swing, so the pair is 1/1 in weak inversion, with over twice its gm and under 4% of its gate.
xa mirror u tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xb dump dump tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror, 1/1 as in tsc_buf
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo dump mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tsc_dump
