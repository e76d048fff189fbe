* stability: loop gain of every buffer, the integrators' hold buffers and both output buffers, switch open and closed
* The feedback wire of tsc_buf is inside the cell (its inverting input is out), so no injection can open it here.
* We drive the buffer input (the integrating node) and read the hold node: the closed-loop response T gives
* the equivalent loop gain A = T/(1 - T) of a unity-feedback loop, whose crossing gives the phase margin.
* A small step on the same circuits gives the overshoot as a cross-check.
.include $ROOT/cells/tsc_int1.spice
.include $ROOT/cells/tsc_int2.spice
.include $ROOT/cells/tsc_sh.spice
.param vcm=0.95

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* tail-unit diode fed 44 nA
ibias vdd vbn 44n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static clock levels: phase 1 low, phase 2 open (o) or closed (c)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2o p2o 0 0
vp2bo p2bo 0 {vdd}
vp2c p2c 0 {vdd}
vp2bc p2bc 0 0

* hold switch open: the buffer drives its fixed load alone
vu1o u1o 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm+0.005})
vu2o u2o 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm+0.005})
xi1o vcm u1o v1o v2o vcm p1 p1b p2o p2bo vbn vdd 0 tsc_int1
xi2o u2o v2o v1o vcm p1 p1b p2o p2bo vbn vdd 0 tsc_int2
cw_v1o v1o 0 20f
cw_v2o v2o 0 15f

* hold switch closed: Chold and every transconductor gate on v1 and v2 join the load
vu1c u1c 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm+0.005})
vu2c u2c 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm+0.005})
xi1c vcm u1c v1c v2c vcm p1 p1b p2c p2bc vbn vdd 0 tsc_int1
xi2c u2c v2c v1c vcm p1 p1b p2c p2bc vbn vdd 0 tsc_int2
cw_v1c v1c 0 20f
cw_v2c v2c 0 15f

* output sample-and-hold with its 2 pF next stage, sample switch open (o) and closed (c)
vp1c p1c 0 {vdd}
vp1bc p1bc 0 0
vsumo sumo 0 dc {vcm} ac 1
vsumc sumc 0 dc {vcm} ac 1
xsho sumo outo p1 p1b vbn vdd 0 tsc_sh
xshc sumc outc p1c p1bc vbn vdd 0 tsc_sh
cnexto outo 0 2.02p
cnextc outc 0 2.02p

.control
set num_threads=1
save v(u1o) v(u2o) v(u1c) v(u2c) v(xi1o.hold) v(xi2o.hold) v(xi1c.hold) v(xi2c.hold)
save v(sumo) v(sumc) v(xsho.track) v(xshc.track) v(xshc.hold) v(outc)
ac dec 40 100 100meg

let t1o = v(xi1o.hold)/v(u1o)
let t2o = v(xi2o.hold)/v(u2o)
let t1c = v(xi1c.hold)/v(u1c)
let t2c = v(xi2c.hold)/v(u2c)
let a1o = t1o/(1-t1o)
let a2o = t2o/(1-t2o)
let a1c = t1c/(1-t1c)
let a2c = t2c/(1-t2c)
* the output buffer's loop does not see the sample switch, so it is read with the switch closed
let tto = v(xsho.track)/v(sumo)
let ttc = v(xshc.track)/v(sumc)
let toc = v(outc)/v(xshc.hold)
let ato = tto/(1-tto)
let atc = ttc/(1-ttc)
let aoc = toc/(1-toc)
let dbto = db(ato)
let dbtc = db(atc)
let dboc = db(aoc)
let phto = 180*cph(ato)/pi
let phtc = 180*cph(atc)/pi
let phoc = 180*cph(aoc)/pi
let db1o = db(a1o)
let db2o = db(a2o)
let db1c = db(a1c)
let db2c = db(a2c)
let ph1o = 180*cph(a1o)/pi
let ph2o = 180*cph(a2o)/pi
let ph1c = 180*cph(a1c)/pi
let ph2c = 180*cph(a2c)/pi

meas ac ugb_int1_open_hz when db1o=0 fall=1
meas ac ugb_int2_open_hz when db2o=0 fall=1
meas ac ugb_int1_closed_hz when db1c=0 fall=1
meas ac ugb_int2_closed_hz when db2c=0 fall=1
meas ac phase_int1_open find ph1o when db1o=0 fall=1
meas ac phase_int2_open find ph2o when db2o=0 fall=1
meas ac phase_int1_closed find ph1c when db1c=0 fall=1
meas ac phase_int2_closed find ph2c when db2c=0 fall=1
meas ac phase_track_open find phto when dbto=0 fall=1
meas ac phase_track_closed find phtc when dbtc=0 fall=1
meas ac phase_out find phoc when dboc=0 fall=1
meas ac ugb_out_hz when dboc=0 fall=1
meas ac loop_gain_db find db1o at=100

let pm_int1_open_deg = 180 + phase_int1_open
let pm_int2_open_deg = 180 + phase_int2_open
let pm_int1_closed_deg = 180 + phase_int1_closed
let pm_int2_closed_deg = 180 + phase_int2_closed
let pm_track_open_deg = 180 + phase_track_open
let pm_track_closed_deg = 180 + phase_track_closed
let pm_out_deg = 180 + phase_out
let pm_hold = min(min(pm_int1_open_deg, pm_int2_open_deg), min(pm_int1_closed_deg, pm_int2_closed_deg))
let pm_output = min(min(pm_track_open_deg, pm_track_closed_deg), pm_out_deg)
let phase_margin_deg = min(pm_hold, pm_output)
echo "pm_int1_open_deg = $&pm_int1_open_deg"
echo "pm_int2_open_deg = $&pm_int2_open_deg"
echo "pm_int1_closed_deg = $&pm_int1_closed_deg"
echo "pm_int2_closed_deg = $&pm_int2_closed_deg"
echo "pm_track_open_deg = $&pm_track_open_deg"
echo "pm_track_closed_deg = $&pm_track_closed_deg"
echo "pm_out_deg = $&pm_out_deg"
echo "phase_margin_deg = $&phase_margin_deg"

* 5 mV step at 1 us
tran 2n 4u
meas tran peak1o max v(xi1o.hold) from=1u to=4u
meas tran end1o find v(xi1o.hold) at=4u
meas tran peak2o max v(xi2o.hold) from=1u to=4u
meas tran end2o find v(xi2o.hold) at=4u
meas tran start1o find v(xi1o.hold) at=1u
meas tran start2o find v(xi2o.hold) at=1u
let overshoot1 = (peak1o - end1o)/(end1o - start1o)*100
let overshoot2 = (peak2o - end2o)/(end2o - start2o)*100
let overshoot_open_pct = max(overshoot1, overshoot2)
echo "overshoot_open_pct = $&overshoot_open_pct"
.endc
.end
