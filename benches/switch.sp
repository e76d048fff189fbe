* switch: transmission gates of the integrators, on-conductance and off-leakage
* The gates are copies of the integrators' steering and hold switches (nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.42/0.35).
* gmin is lowered so that it does not stand in for the leakage.
.option gmin=1e-15

vdd vdd 0 {vdd}

* closed gate, 1 mV across it at every level of vcm +/- 150 mV (vcm from 0.95 V)
von a 0 0.95
vdrop b a 1m
xon_n a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_p a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open gates, held side h at the level, the other side 150 mV above (hu) or below (hd)
vheld_u hu 0 0.95
vheld_d hd 0 0.95
eup ou xu hu 0 1
vxu xu 0 0.15
edn od xd hd 0 1
vxd xd 0 -0.15
xoff_un hu 0 ou 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_up hu vdd ou vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_dn hd 0 od 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_dp hd vdd od vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* on-conductance
dc von 0.8 1.1 0.01
let gon = abs(i(vdrop))/1m
let tg_gon_min_us = vecmin(gon)*1e6
let tg_gon_max_us = vecmax(gon)*1e6
echo "tg_gon_min_us = $&tg_gon_min_us"
echo "tg_gon_max_us = $&tg_gon_max_us"

* The steering gate carries at most the full tail of 9 fingers (396 nA).
let tg_drop_mv = 396e-9/vecmin(gon)*1e3
echo "tg_drop_mv = $&tg_drop_mv"

* Hold gate: v1 carries 1 pF of Chold and an estimated 0.5 pF of transconductor gates and wiring.
let tg_hold_tau_ns = 1.5e-12/vecmin(gon)*1e9
echo "tg_hold_tau_ns = $&tg_hold_tau_ns"

* off-leakage into the held side
dc vheld_u 0.8 1.1 0.01 vheld_d 0.8 1.1 0.3
let leak = max(abs(i(vheld_u)), abs(i(vheld_d)))
let tg_leak_max_pa = vecmax(leak)*1e12
echo "tg_leak_max_pa = $&tg_leak_max_pa"

* The same current through the whole of phase 2 (38 us) on Cint (10 pF) against a state of 150 mV.
let tg_leak_per_period = vecmax(leak)*38e-6/(10e-12*0.15)
echo "tg_leak_per_period = $&tg_leak_per_period"
.endc
.end
