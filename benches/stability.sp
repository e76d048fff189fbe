* stability: loop gain of every buffer and dump load, the integrators' hold buffers and both output buffers, switch open and closed
* The feedback wire of tsc_buf is inside the cell (its inverting input is out), so no injection can open it here.
* We drive the buffer input (the integrating node) and read the hold node: the closed-loop response T gives
* the equivalent loop gain A = T/(1 - T) of a unity-feedback loop, whose crossing gives the phase margin.
* A small step on the same circuits gives the overshoot as a cross-check.
* Each dump load is a follower of the same kind (its dump-side gate is on its drain inside tsc_dump). It is
* read from u in the same way as a cross-check, and opened on a copy of its devices for its margin.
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

* dump loads in place, read from u as above with the steering node on the dump node (phase 1 low)
* and the dump node alone (phase 1 high)
* The transconductor inputs are pinned at vcm and the hold switch is open. With v1 and v2 free the
* hold buffer carries u onto the gm_a gates, whose current into the dump node reads as loop gain.
vp1h p1h 0 {vdd}
vp1bh p1bh 0 0
vu1d u1d 0 dc {vcm} ac 1
vu2d u2d 0 dc {vcm} ac 1
vu1h u1h 0 dc {vcm} ac 1
vu2h u2h 0 dc {vcm} ac 1
xi1d vcm u1d vcm vcm vcm p1 p1b p2o p2bo vbn vdd 0 tsc_int1
xi2d u2d v2d vcm vcm p1 p1b p2o p2bo vbn vdd 0 tsc_int2
xi1h vcm u1h vcm vcm vcm p1h p1bh p2o p2bo vbn vdd 0 tsc_int1
xi2h u2h v2h vcm vcm p1h p1bh p2o p2bo vbn vdd 0 tsc_int2

* dump loops opened
* The dump node's load is small, so the u-side gate couples u onto it at -14 to -18 dB, and the reading
* from u above comes out about 5 degrees low. The margin is therefore taken at the break between the
* dump-side gate and its drain, with a voltage and a current injection (R. D. Middlebrook, "The General
* Feedback Theorem"). That wire is inside tsc_dump, so the loop runs on a copy of its devices, which
* must be kept equal to the cell. Each copy has its own bias diode, because the 1 A injection would
* reach the other circuits through vbn.
.subckt dump_probe u dump gate vbn vdd vss fingers=1
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m={fingers} mult={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58
xa mirror u tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xb dump gate tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo dump mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m={fingers} mult={fingers} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dump_probe

* steering front ends of tsc_int1 and tsc_int2 around the opened dump load, inputs at vcm
* The wire loads are the schematic's estimates for the steering and dump nodes.
.subckt dump_loop1 u dump gate vcm p1 p1b vdd vss
ibias vdd vbn 44n
xbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_a vcm vcm steer vbn vdd vss tsc_gm fingers=4
xgm_b vcm vcm steer vbn vdd vss tsc_gm fingers=5
xsn_u steer p1 u vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump u dump gate vbn vdd vss dump_probe fingers=9
cw_steer steer vss 15f
cw_dump dump vss 10f
.ends dump_loop1

.subckt dump_loop2 u dump gate vcm p1 p1b vdd vss
ibias vdd vbn 44n
xbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_c vcm vcm steer vbn vdd vss tsc_gm fingers=6
xsn_u steer p1 u vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_u steer p1b u vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_d steer p1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_d steer p1 dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump u dump gate vbn vdd vss dump_probe fingers=6
cw_steer steer vss 15f
cw_dump dump vss 10f
.ends dump_loop2

* voltage (v) and current (i) injection, steering node on the dump node (s) and dump node alone (a)
xl1sv vcm d1sv g1sv vcm p1 p1b vdd 0 dump_loop1
vz1sv g1sv d1sv dc 0 ac 1
xl1si vcm d1si g1si vcm p1 p1b vdd 0 dump_loop1
vz1si g1si d1si dc 0
iz1si 0 d1si dc 0 ac 1
xl1av vcm d1av g1av vcm p1h p1bh vdd 0 dump_loop1
vz1av g1av d1av dc 0 ac 1
xl1ai vcm d1ai g1ai vcm p1h p1bh vdd 0 dump_loop1
vz1ai g1ai d1ai dc 0
iz1ai 0 d1ai dc 0 ac 1
xl2sv vcm d2sv g2sv vcm p1 p1b vdd 0 dump_loop2
vz2sv g2sv d2sv dc 0 ac 1
xl2si vcm d2si g2si vcm p1 p1b vdd 0 dump_loop2
vz2si g2si d2si dc 0
iz2si 0 d2si dc 0 ac 1
xl2av vcm d2av g2av vcm p1h p1bh vdd 0 dump_loop2
vz2av g2av d2av dc 0 ac 1
xl2ai vcm d2ai g2ai vcm p1h p1bh vdd 0 dump_loop2
vz2ai g2ai d2ai dc 0
iz2ai 0 d2ai dc 0 ac 1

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
save v(u1d) v(u2d) v(u1h) v(u2h) v(xi1d.dump) v(xi2d.dump) v(xi1h.dump) v(xi2h.dump)
save v(d1sv) v(g1sv) v(d1av) v(g1av) v(d2sv) v(g2sv) v(d2av) v(g2av) i(vz1si) i(vz1ai) i(vz2si) i(vz2ai)
ac dec 40 100 1g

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

* dump loops read from u, a cross-check
let td1s = v(xi1d.dump)/v(u1d)
let td2s = v(xi2d.dump)/v(u2d)
let td1a = v(xi1h.dump)/v(u1h)
let td2a = v(xi2h.dump)/v(u2h)
let ad1s = td1s/(1-td1s)
let ad2s = td2s/(1-td2s)
let ad1a = td1a/(1-td1a)
let ad2a = td2a/(1-td2a)
let dbd1s = db(ad1s)
let dbd2s = db(ad2s)
let dbd1a = db(ad1a)
let dbd2a = db(ad2a)
let phd1s = 180*cph(ad1s)/pi
let phd2s = 180*cph(ad2s)/pi
let phd1a = 180*cph(ad1a)/pi
let phd2a = 180*cph(ad2a)/pi
meas ac phase_dump1_steer_from_u find phd1s when dbd1s=0 fall=1
meas ac phase_dump2_steer_from_u find phd2s when dbd2s=0 fall=1
meas ac phase_dump1_alone_from_u find phd1a when dbd1a=0 fall=1
meas ac phase_dump2_alone_from_u find phd2a when dbd2a=0 fall=1
meas ac dump_feedthrough_db find dbd1a at=1g

* dump loops opened: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(dump)/v(gate), Ti = i(dump side)/i(gate side)
let tv1s = -v(d1sv)/v(g1sv)
let tv1a = -v(d1av)/v(g1av)
let tv2s = -v(d2sv)/v(g2sv)
let tv2a = -v(d2av)/v(g2av)
let ti1s = (1 + i(vz1si))/(-i(vz1si))
let ti1a = (1 + i(vz1ai))/(-i(vz1ai))
let ti2s = (1 + i(vz2si))/(-i(vz2si))
let ti2a = (1 + i(vz2ai))/(-i(vz2ai))
let l1s = (tv1s*ti1s - 1)/(tv1s + ti1s + 2)
let l1a = (tv1a*ti1a - 1)/(tv1a + ti1a + 2)
let l2s = (tv2s*ti2s - 1)/(tv2s + ti2s + 2)
let l2a = (tv2a*ti2a - 1)/(tv2a + ti2a + 2)
let dbl1s = db(l1s)
let dbl1a = db(l1a)
let dbl2s = db(l2s)
let dbl2a = db(l2a)
let phl1s = 180*cph(l1s)/pi
let phl1a = 180*cph(l1a)/pi
let phl2s = 180*cph(l2s)/pi
let phl2a = 180*cph(l2a)/pi
meas ac dump_loop_gain_db find dbl1s at=100
meas ac ugb_dump1_steer_hz when dbl1s=0 fall=1
meas ac ugb_dump2_steer_hz when dbl2s=0 fall=1
meas ac ugb_dump1_alone_hz when dbl1a=0 fall=1
meas ac ugb_dump2_alone_hz when dbl2a=0 fall=1
meas ac phase_dump1_steer find phl1s when dbl1s=0 fall=1
meas ac phase_dump2_steer find phl2s when dbl2s=0 fall=1
meas ac phase_dump1_alone find phl1a when dbl1a=0 fall=1
meas ac phase_dump2_alone find phl2a when dbl2a=0 fall=1

let pm_int1_open_deg = 180 + phase_int1_open
let pm_int2_open_deg = 180 + phase_int2_open
let pm_int1_closed_deg = 180 + phase_int1_closed
let pm_int2_closed_deg = 180 + phase_int2_closed
let pm_track_open_deg = 180 + phase_track_open
let pm_track_closed_deg = 180 + phase_track_closed
let pm_out_deg = 180 + phase_out
let pm_hold = min(min(pm_int1_open_deg, pm_int2_open_deg), min(pm_int1_closed_deg, pm_int2_closed_deg))
let pm_output = min(min(pm_track_open_deg, pm_track_closed_deg), pm_out_deg)
let pm_dump1_steer_deg = 180 + phase_dump1_steer
let pm_dump2_steer_deg = 180 + phase_dump2_steer
let pm_dump1_alone_deg = 180 + phase_dump1_alone
let pm_dump2_alone_deg = 180 + phase_dump2_alone
let pm_dump1_steer_from_u_deg = 180 + phase_dump1_steer_from_u
let pm_dump2_steer_from_u_deg = 180 + phase_dump2_steer_from_u
let pm_dump1_alone_from_u_deg = 180 + phase_dump1_alone_from_u
let pm_dump2_alone_from_u_deg = 180 + phase_dump2_alone_from_u
let pm_dump = min(min(pm_dump1_steer_deg, pm_dump2_steer_deg), min(pm_dump1_alone_deg, pm_dump2_alone_deg))
let phase_margin_deg = min(min(pm_hold, pm_output), pm_dump)
echo "pm_int1_open_deg = $&pm_int1_open_deg"
echo "pm_int2_open_deg = $&pm_int2_open_deg"
echo "pm_int1_closed_deg = $&pm_int1_closed_deg"
echo "pm_int2_closed_deg = $&pm_int2_closed_deg"
echo "pm_track_open_deg = $&pm_track_open_deg"
echo "pm_track_closed_deg = $&pm_track_closed_deg"
echo "pm_out_deg = $&pm_out_deg"
echo "pm_dump1_steer_deg = $&pm_dump1_steer_deg"
echo "pm_dump2_steer_deg = $&pm_dump2_steer_deg"
echo "pm_dump1_alone_deg = $&pm_dump1_alone_deg"
echo "pm_dump2_alone_deg = $&pm_dump2_alone_deg"
echo "pm_dump1_steer_from_u_deg = $&pm_dump1_steer_from_u_deg"
echo "pm_dump2_steer_from_u_deg = $&pm_dump2_steer_from_u_deg"
echo "pm_dump1_alone_from_u_deg = $&pm_dump1_alone_from_u_deg"
echo "pm_dump2_alone_from_u_deg = $&pm_dump2_alone_from_u_deg"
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
