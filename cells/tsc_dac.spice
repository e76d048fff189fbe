* tsc_dac: trim DAC, imaster = (36 + code)/50 * iref, and icm = 3/50 * iref for the common mode
* Multi-finger junctions follow the kit's convention (0.29 um diffusions, shared between fingers).
.subckt tsc_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd vss

* A unit is eight 0.42/16 fingers at 2.5 nA each, 1.0% sigma a unit in the kit's mismatch model.
* Narrow fingers keep the current within 1% from 0.5 V to 0.9 V of drain, and eight of them
* halve the kit's width-dependent corner shift of threshold between the 1-unit and 50-unit devices.
* L is 16 um because the kit's nfet_01v8 of 0.42/20 fails to converge at ss with no drain voltage.
* Each branch has a series switch of one 0.42/0.5 finger a unit, so that the drops match.

* input diode, 50 units
xsw_ref iref vdd ref vss sky130_fd_pr__nfet_01v8 l=0.5 w=21 nf=50 ad=3.045 as=3.167 pd=35.5 ps=36.92
xm_ref ref iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=168 nf=400 ad=24.36 as=24.48 pd=284 ps=285.42

* fixed branch, 36 units
* 36 rather than 38 widens the span to 1.86 so that both end corners keep twice the mismatch sigma
* of the centre inside it, at the price of a 2.8% step at code 0.
xsw_fix imaster vdd fix vss sky130_fd_pr__nfet_01v8 l=0.5 w=15.12 nf=36 ad=2.192 as=2.314 pd=25.56 ps=26.98
xm_fix fix iref vss vss sky130_fd_pr__nfet_01v8 l=16 w=120.96 nf=288 ad=17.54 as=17.66 pd=204.48 ps=205.9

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
