* tsc_clk: non-overlap, edge times and complement skew of p1, p1b, p2 and p2b into their real loads
.include $ROOT/benches/sources.sp
.param vic=0.95

* Every switch that the phases drive, in its own cell, biased as in the biquad with the input at vcm.
* The loads are the schematics of tsc_int1, tsc_int2 and tsc_sh, so the gates are the devices themselves.
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
x_int1 vcm u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int1
x_int2 u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2
x_sh vcm out p1 p1b vbn vdd 0 tsc_sh
cnext out 0 2p

xdut phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk

* wiring of the phases
* The top-level routes come from the drawn macro's extraction (make extracted-tsc_biquad): each
* phase's capacitance outside the blocks, with the couplings between the clock routes kept as
* capacitors between them, because a phase and its complement switch together. The clock buses
* inside the three drawn blocks add 15, 15, 6.3 and 6.3 fF, all the capacitance on those nets in
* signoff's extractions of the blocks, which the schematics lack.
cw_p1 p1 0 51.2f
cw_p1b p1b 0 29.1f
cw_p2 p2 0 16.3f
cw_p2b p2b 0 35.5f
cc_p1_p1b p1 p1b 6.1f
cc_p1_p2 p1 p2 19.2f
cc_p1b_p2 p1b p2 21.0f
cc_p1b_p2b p1b p2b 18.9f
cc_p2_p2b p2 p2b 3.9f
cb_p1 p1 0 15f
cb_p1b p1b 0 15f
cb_p2 p2 0 6.3f
cb_p2b p2b 0 6.3f

.ic v(u1)={vic} v(v1)={vic} v(u2)={vic} v(v2)={vic}

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v(phi1) v(p1) v(p1b) v(p2) v(p2b) v(vdd)

* one period and the next phase-1 rise
tran 0.1n 40.5u 0 2n
meas tran supply find v(vdd) at=1u
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply

* half-supply crossings: end of phase 1 near 2 us, start of phase 2 near 3 us,
* end of phase 2 near 39 us and the next phase 1 at 40 us
meas tran p1_fall when v(p1)=$&half fall=1 td=1u
meas tran p1b_rise when v(p1b)=$&half rise=1 td=1u
meas tran p2_rise when v(p2)=$&half rise=1 td=1u
meas tran p2b_fall when v(p2b)=$&half fall=1 td=1u
meas tran p2_fall when v(p2)=$&half fall=1 td=30u
meas tran p2b_rise when v(p2b)=$&half rise=1 td=30u
meas tran p1_rise when v(p1)=$&half rise=1 td=30u
meas tran p1b_fall when v(p1b)=$&half fall=1 td=30u

* non-overlap, worst over both changeovers, of the phases and of their complements
let gap_12 = p2_rise - p1_fall
let gap_21 = p1_rise - p2_fall
let gap_12b = p2b_fall - p1b_rise
let gap_21b = p1b_fall - p2b_rise
compose gaps values $&gap_12 $&gap_21 $&gap_12b $&gap_21b
let nonoverlap_ns = 1e9*vecmin(gaps)

* skew of each phase against its complement, worst over both edges
let skew_1_end = abs(p1b_rise - p1_fall)
let skew_1_start = abs(p1b_fall - p1_rise)
let skew_2_start = abs(p2b_fall - p2_rise)
let skew_2_end = abs(p2b_rise - p2_fall)
compose skews values $&skew_1_end $&skew_1_start $&skew_2_start $&skew_2_end
let skew_ns = 1e9*vecmax(skews)

* 10 to 90% edges of every output, rising and falling
meas tran p1_f90 when v(p1)=$&high fall=1 td=1u
meas tran p1_f10 when v(p1)=$&low fall=1 td=1u
meas tran p1_r10 when v(p1)=$&low rise=1 td=30u
meas tran p1_r90 when v(p1)=$&high rise=1 td=30u
meas tran p1b_r10 when v(p1b)=$&low rise=1 td=1u
meas tran p1b_r90 when v(p1b)=$&high rise=1 td=1u
meas tran p1b_f90 when v(p1b)=$&high fall=1 td=30u
meas tran p1b_f10 when v(p1b)=$&low fall=1 td=30u
meas tran p2_r10 when v(p2)=$&low rise=1 td=1u
meas tran p2_r90 when v(p2)=$&high rise=1 td=1u
meas tran p2_f90 when v(p2)=$&high fall=1 td=30u
meas tran p2_f10 when v(p2)=$&low fall=1 td=30u
meas tran p2b_f90 when v(p2b)=$&high fall=1 td=1u
meas tran p2b_f10 when v(p2b)=$&low fall=1 td=1u
meas tran p2b_r10 when v(p2b)=$&low rise=1 td=30u
meas tran p2b_r90 when v(p2b)=$&high rise=1 td=30u
let p1_fall_edge_ns = 1e9*(p1_f10 - p1_f90)
let p1_rise_edge_ns = 1e9*(p1_r90 - p1_r10)
let p1b_rise_edge_ns = 1e9*(p1b_r90 - p1b_r10)
let p1b_fall_edge_ns = 1e9*(p1b_f10 - p1b_f90)
let p2_rise_edge_ns = 1e9*(p2_r90 - p2_r10)
let p2_fall_edge_ns = 1e9*(p2_f10 - p2_f90)
let p2b_fall_edge_ns = 1e9*(p2b_f10 - p2b_f90)
let p2b_rise_edge_ns = 1e9*(p2b_r90 - p2b_r10)
compose edges values $&p1_fall_edge_ns $&p1_rise_edge_ns $&p1b_rise_edge_ns $&p1b_fall_edge_ns $&p2_rise_edge_ns $&p2_fall_edge_ns $&p2b_fall_edge_ns $&p2b_rise_edge_ns
let edge_ns = vecmax(edges)

* delay from the clock pin, for the record
meas tran phi1_fall when v(phi1)=$&half fall=1 td=1u
let delay_ns = 1e9*(p1_fall - phi1_fall)

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "p1_fall_edge_ns = $&p1_fall_edge_ns"
echo "p1_rise_edge_ns = $&p1_rise_edge_ns"
echo "p1b_rise_edge_ns = $&p1b_rise_edge_ns"
echo "p1b_fall_edge_ns = $&p1b_fall_edge_ns"
echo "p2_rise_edge_ns = $&p2_rise_edge_ns"
echo "p2_fall_edge_ns = $&p2_fall_edge_ns"
echo "p2b_fall_edge_ns = $&p2b_fall_edge_ns"
echo "p2b_rise_edge_ns = $&p2b_rise_edge_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
