* godtsc sample-and-hold: lag, held error, droop and the held output under a sampling load
.include $ROOT/cells/tsc_sh.spice
.param step=0.03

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

* The bench's own sources hang on a copy of vcm, so that their currents do not disturb it.
evcm vcm_copy 0 vcm 0 1

* summing node as the biquad moves it in the second period: a ramp of one step during
* phase 1 (U1 integrates), then a second step early in phase 2 (V1 takes the new U1)
vsum sum vcm_copy pwl(0 0 40u 0 42u {step} 43u {step} 43.5u {2*step} 80u {2*step})

xsh sum out p1 p1b vbn vdd 0 tsc_sh
cw_out out 0 20f

* next stage: 2 pF switched onto out in phase 2 and reset in phase 1, kit switches
xsn out p2 sample 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp out p2b sample vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn sample p1 vcm_copy 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp sample p1b vcm_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
csample sample 0 2p

.control
set num_threads=1
save v(sum) v(out) v(vcm) v(xsh.hold) v(xsh.track) v(sample)
tran 10n 80u 0 20n

* offsets taken at the end of the first period, with the sum at rest
meas tran sum_rest find v(sum) at=39.9u
meas tran out_rest find v(out) at=39.9u

* lag: tracking error late in the phase-1 ramp over its slope
meas tran sum_ramp find v(sum) at=41.9u
meas tran out_ramp find v(out) at=41.9u
meas tran sum_sampled find v(sum) at=42u
let step_v = sum_sampled - sum_rest
let slope = step_v/2e-6
let lag_us = 1e6*((sum_ramp - sum_rest) - (out_ramp - out_rest))/slope

* held error after the phase-1 fall, before the next stage connects
meas tran out_held find v(out) at=42.9u
meas tran hold_start find v(xsh.hold) at=42.9u
let held_error_mv = 1e3*((out_held - out_rest) - (sum_sampled - sum_rest))
let held_error_pct = 100*held_error_mv/(1e3*step_v)

* droop of the hold capacitor over phase 2, and the loaded output against its held value
meas tran hold_end find v(xsh.hold) at=78.9u
meas tran out_end find v(out) at=78.9u
meas tran out_dip min v(out) from=43u to=45u
let droop_mv = 1e3*(hold_end - hold_start)
let droop_pct = 100*droop_mv/(1e3*step_v)
let load_move_pct = 100*(out_end - out_held)/step_v
let load_dip_mv = 1e3*(out_held - out_dip)
let offset_mv = 1e3*(out_rest - sum_rest)

echo "sh_lag_us = $&lag_us"
echo "sh_held_error_mv = $&held_error_mv"
echo "sh_held_error_pct = $&held_error_pct"
echo "sh_droop_mv = $&droop_mv"
echo "sh_droop_pct = $&droop_pct"
echo "sh_load_move_pct = $&load_move_pct"
echo "sh_load_dip_mv = $&load_dip_mv"
echo "sh_offset_mv = $&offset_mv"
.endc
.end
