* tsc_dac: ratio trim DAC, imaster = iref * (78 + code)/(78 + 31 - code), and icm = iref/16 ahead of the trim
.subckt tsc_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd vss

* Every kit device is written finger by finger (m = mult = fingers, junctions of one finger), so it
* reads the corner shift and mismatch of its drawn finger.
* Every nfet_01v8 unit is a 4/20 finger in weak inversion under an nfet_01v8_lvt 4/1 cascode finger
* whose gate shares the unit's gate. The kit's nfet_01v8 wider than 0.55 um carries 3% more current
* at 0.8 V of drain than at 0.5 V even at L = 20, so each unit needs its drain pinned at the gate
* voltage less the cascode's Vgs, the same on both sides of every mirror.

* reference diode and copies
* 32 units carry iref. The copies' errors move every tail together, so they are held near 0.35%.
xref_c iref iref ref_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref ref_s iref vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_c icm iref cm_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm cm_s iref vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of iref, turned up 1:4 by the PMOS pair to save supply current
xfeed_c feed iref feed_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed feed_s iref vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS copy into the ratio input
* 4/20 at 16 nA, 1.1% a finger; 16 and 64 fingers give 0.3% on the copy
xfeed_diode feed feed vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_copy ratio feed vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=4 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit complements
* static, so minimum devices at L = 0.5 for low leakage at ff, 70 C
xinv_p0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ratio DAC
* One 4/20 finger a unit, 0.9% sigma at 10 nA in the kit's mismatch model. Eight 0.42/16 fingers
* would read 1.6%, because the kit scales a narrow finger's mismatch by its corner factor too.

* fixed groups, 78 units each
* Equal groups centre the range on the finger-true cells. 77 on the output against 79 on the diode
* sat 2.2% lower and left ss_cold 1.9% over 1 kHz at code 31.
xout_c imaster ratio out_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=78 mult=78 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout out_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=78 mult=78 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_c ratio ratio in_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=78 mult=78 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin in_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=78 mult=78 ad=1.16 as=1.16 pd=8.58 ps=8.58

* binary groups, on the output when the bit is 1 and on the diode when it is 0
* A 0.42/0.5 switch finger a unit sits above the cascode, which keeps its drop off the unit.
xm_0 g0_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_0 g0 ratio g0_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out0 imaster trim0 g0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_in0 ratio trim0_b g0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_1 g1_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_1 g1 ratio g1_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out1 imaster trim1 g1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_in1 ratio trim1_b g1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_2 g2_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_2 g2 ratio g2_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out2 imaster trim2 g2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_in2 ratio trim2_b g2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_3 g3_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_3 g3 ratio g3_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out3 imaster trim3 g3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_in3 ratio trim3_b g3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_4 g4_s ratio vss vss sky130_fd_pr__nfet_01v8 l=20 w=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_4 g4 ratio g4_s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out4 imaster trim4 g4 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_in4 ratio trim4_b g4 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tsc_dac
