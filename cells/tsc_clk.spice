* tsc_clk: phase buffers p1, p1b, p2, p2b
* A small first inverter sharpens the slow clock edge, and both outputs are taken from its output
* (p1 through one inverter, p1b through two), so they cross within one small inverter delay.
* L = 0.35 um cuts the leakage at ff, 70 C from about 100 nA to tens of pA, and the inputs swing
* rail to rail, so there is no static current.
* The complement's last pfet is 3 um, not 2: p1b rises one small inverter after p1 falls, and into
* the drawn routes (60 to 80 fF a phase) a 2 um pull-up let it trail by 0.94 ns at ss_cold.
.subckt tsc_clk phi1 phi2 p1 p1b p2 p2b vdd vss

* phase 1
xn_a1 n1 phi1 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_a1 n1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_b1 p1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b1 p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_c1 m1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c1 m1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d1 p1b m1 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d1 p1b m1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 2
xn_a2 n2 phi2 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_a2 n2 phi2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_b2 p2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b2 p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_c2 m2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c2 m2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d2 p2b m2 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d2 p2b m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends tsc_clk
