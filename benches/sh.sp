* tsc_sh: lag, settled held error, the held output under a 2 pF next stage and the output buffer's time constant
.param step=0.03
.param vic=0.95

vdd vdd 0 {vdd}

* bias at the default code
bimaster imaster 0 i={1e-6*(temper+273.15)/300.15}
bicm icm 0 i={3/48*1e-6*(temper+273.15)/300.15}
xbias imaster icm vbn vcm vdd 0 tsc_bias

* two-phase clock, 20 ns edges through 1 kOhm, buffered as in the biquad
vphi1 phi1_src 0 pulse(0 {vdd} 0 20n 20n 1.98u 40u)
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 pulse(0 {vdd} 3u 20n 20n 35.98u 40u)
rphi2 phi2_src phi2 1k
xclk phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk

* summing node about the operating point's vcm, which vic takes after the op
* The first period settles what the op left (the hold node starts from its leakage balance, and
* its first hold period reads 0.05 mV off), so the rest is read at the end of the second.
* Period 3 moves the sum as the biquad does (a ramp of one step in phase 1, a second step early in
* phase 2), and period 4 holds it, so the fourth sample is of a settled sum.
vsum sum 0 pwl(0 {vic} 80u {vic} 82u {vic+step} 83u {vic+step} 83.5u {vic+2*step} 160u {vic+2*step})
vreset reset_level 0 {vic}

xsh sum out p1 p1b vbn vdd 0 tsc_sh
cw_out out 0 20f

* next stage: 2 pF switched onto out in phase 2 and reset in phase 1, kit switches
xsn out p2 sample 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp out p2b sample vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn sample p1 reset_level 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp sample p1b reset_level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
csample sample 0 2p

* a second copy with the switch held closed and its 2 pF next stage on out, for the output
* buffer's closed-loop time constant, read from the hold node to out
vp1s p1s 0 {vdd}
vp1bs p1bs 0 0
vsums sums 0 dc {vic} ac 1
xshs sums outs p1s p1bs vbn vdd 0 tsc_sh
cw_outs outs 0 20f
cnexts outs 0 2p

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v(sum) v(out) v(xsh.hold) v(outs) v(xshs.hold)

* output buffer into 2.5 pF, from its -3 dB frequency
ac dec 50 10k 1g
let follow = mag(v(outs)/v(xshs.hold))
meas ac f_out when follow=0.70711 fall=1
let out_tau_us = 1e6/(2*pi*f_out)
echo "out_tau_us = $&out_tau_us"

tran 10n 160u 0 20n

* rest at the end of the second period
meas tran sum_rest find v(sum) at=79.9u
meas tran hold_rest find v(xsh.hold) at=79.9u
meas tran out_rest find v(out) at=79.9u

* lag late in the phase-1 ramp, of the output and of the sample on the hold capacitor
meas tran sum_ramp find v(sum) at=81.9u
meas tran hold_ramp find v(xsh.hold) at=81.9u
meas tran out_ramp find v(out) at=81.9u
meas tran sum_sampled find v(sum) at=82u
let slope = (sum_sampled - sum_rest)/2e-6
let lag_us = 1e6*((sum_ramp - sum_rest) - (out_ramp - out_rest))/slope
let hold_lag_us = 1e6*((sum_ramp - sum_rest) - (hold_ramp - hold_rest))/slope

* the third period's sample over its phase 2, against the step that the sum takes meanwhile
meas tran hold_taken find v(xsh.hold) at=82.9u
meas tran hold_late find v(xsh.hold) at=118.9u
meas tran sum_late find v(sum) at=118.9u
let feedthrough_pct = 100*(hold_late - hold_taken)/(sum_late - sum_sampled)

* settled sample of the fourth period, before the next stage connects
meas tran sum_settled find v(sum) at=121.9u
meas tran out_held find v(out) at=122.9u
meas tran hold_start find v(xsh.hold) at=122.9u
let signal = sum_settled - sum_rest
let held_error_pct = 100*((out_held - out_rest) - signal)/signal

* the held output after the next stage has taken it, and the hold capacitor over phase 2
meas tran out_end find v(out) at=158.9u
meas tran hold_end find v(xsh.hold) at=158.9u
meas tran out_dip min v(out) from=123u to=125u
let load_move_pct = 100*(out_end - out_held)/(out_held - out_rest)
let droop_pct = 100*(hold_end - hold_start)/signal
let load_dip_mv = 1e3*(out_held - out_dip)
let offset_mv = 1e3*(out_rest - sum_rest)

echo "lag_us = $&lag_us"
echo "hold_lag_us = $&hold_lag_us"
echo "held_error_pct = $&held_error_pct"
echo "load_move_pct = $&load_move_pct"
echo "droop_pct = $&droop_pct"
echo "feedthrough_pct = $&feedthrough_pct"
echo "load_dip_mv = $&load_dip_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
