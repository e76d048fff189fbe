* test input for tools/merge_fingers.py: two fingers of one device laid in opposite
* directions, a narrower finger on the same nets, one finger of another device, a dummy
* and a wiring capacitor
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.1 ps=1.2 w=1 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.4 w=1 l=0.5
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.6 ps=5 w=2 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=6 as=0.7 ps=6 w=1 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.5
C0 a vss 1.5f
.ends
