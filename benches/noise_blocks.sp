* godtsc block noise: .noise of every block that the sampled-data noise estimate folds
* Included by benches/noise.py after the run's header and the cells. Each block is biased the
* simple way, from a tail-unit diode fed 44 nA (PTAT, as iref at the default code), with vcm from
* a source, so the noise of tsc_bias and tsc_dac is not part of any spectrum read here.

* KLU breaks .noise, so the sparse solver is chosen here whatever the start-up file says
.option sparse

vdd vdd 0 {vdd}
vcm vcm 0 0.95

* tail bias
btail vdd vbn i={44n*(temper+273.15)/300.15}
xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Both phases are held high, so the transconductors pour into U and the hold switch is closed.
* U is pinned to vcm through a zero source, whose current is the charge current that Cint would take.

* first integrator
vin in vcm dc 0 ac 1
vu1 u1 vcm 0
vv2 v2a vcm 0
xint1 in u1 v1a v2a vcm vdd 0 vdd 0 vbn vdd 0 tsc_int1
hu1 iu1 0 vu1 1
cw_v1 v1a 0 20f

* second integrator
vv1 v1b vcm dc 0 ac 1
vu2 u2 vcm 0
xint2 u2 v2b v1b vcm vdd 0 vdd 0 vbn vdd 0 tsc_int2
hu2 iu2 0 vu2 1
cw_v2 v2b 0 15f

* summing stage and output sample-and-hold, tracking, into a 2 pF next stage
vu1c u1c vcm dc 0 ac 1
vv1c v1c vcm 0
xsum u1c v1c sum vcm vbn vdd 0 tsc_sum
xsh sum out vdd 0 vbn vdd 0 tsc_sh
cw_out out 0 20f
cnext out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set noaskquit

noise v(iu1) vin dec 20 1 10g 1
setplot noise1
wrdata gm_int1.txt all
noise v(v1a) vin dec 20 1 10g 1
setplot noise3
wrdata hold_int1.txt all
noise v(iu2) vv1 dec 20 1 10g 1
setplot noise5
wrdata gm_int2.txt all
noise v(v2b) vv1 dec 20 1 10g 1
setplot noise7
wrdata hold_int2.txt all
noise v(xsh.hold) vu1c dec 20 1 10g 1
setplot noise9
wrdata hold_out.txt all
noise v(out) vu1c dec 20 1 10g 1
setplot noise11
wrdata out.txt all
.endc
