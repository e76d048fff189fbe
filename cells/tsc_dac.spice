* tsc_dac: trim DAC, imaster = (34 + code)/48 * iref, and icm = 3/48 * iref for the common mode
* Multi-finger junctions follow the kit's convention (0.29 um diffusions, shared between fingers).
.subckt tsc_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd vss

* A unit is eight 0.42/16 fingers at 2.5 nA each, 1.0% sigma a unit in the kit's mismatch model.
* Narrow fingers keep the current within 1% from 0.5 V to 0.9 V of drain, and eight of them
* halve the kit's width-dependent corner shift of threshold between the 1-unit and 48-unit devices.
* L is 16 um because the kit's nfet_01v8 of 0.42/20 fails to converge at ss with no drain voltage.
* Each branch has a series switch of one 0.42/0.5 finger a unit, so that the drops match.

* input diode, 48 units
xsw_ref iref vdd ref vss sky130_fd_pr__nfet_01v8 l=0.5 w=20.16 nf=48 ad=2.923 as=3.045 pd=34.08 ps=35.5
xm_ref ref iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=161.28 nf=384 ad=23.39 as=23.51 pd=272.64 ps=274.06

* fixed branch, 34 units
* 34 rather than 38 widens the span to 1.91 so that both end corners keep twice the mismatch sigma
* of the centre inside it with the drawn core, at the price of a 2.9% step at code 0.
xsw_fix imaster vdd fix vss sky130_fd_pr__nfet_01v8 l=0.5 w=14.28 nf=34 ad=2.071 as=2.192 pd=24.14 ps=25.56
xm_fix fix iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=114.24 nf=272 ad=16.56 as=16.69 pd=193.12 ps=194.54

* common-mode branch, 3 units
* Taken ahead of the trim, so vcm stays put while the code moves every tail.
xsw_cm icm vdd cm vss sky130_fd_pr__nfet_01v8 l=0.5 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xm_cm cm iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=10.08 nf=24 ad=1.462 as=1.584 pd=17.04 ps=18.46

* binary branches, 1 to 16 units
xsw_0 imaster trim0 b0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_0 b0 iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
xsw_1 imaster trim1 b1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xm_1 b1 iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=6.72 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
xsw_2 imaster trim2 b2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
xm_2 b2 iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=13.44 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
xsw_3 imaster trim3 b3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=3.36 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
xm_3 b3 iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=26.88 nf=64 ad=3.898 as=4.019 pd=45.44 ps=46.86
xsw_4 imaster trim4 b4 vss sky130_fd_pr__nfet_01v8 l=0.5 w=6.72 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
xm_4 b4 iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=53.76 nf=128 ad=7.795 as=7.917 pd=90.88 ps=92.3

.ends tsc_dac
