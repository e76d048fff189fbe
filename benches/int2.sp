* int2: step of u2 per phase 1 for 10 mV on v1, and its leak a period (tsc_int2 alone)
.include $ROOT/benches/sources.sp

x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
x_clk phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk

* held states pinned
* v2 is pinned by its own source at the operating point's vcm, because the hold buffers drive it in
* phase 2 and would pull the weak vcm node through a source tied to it. The v1 sources hang on vcm
* but feed gates only.
.param vic=0.95
.param start=0.03
vv2 v2 0 {vic}

* step up and down: 10 mV on v1 from a state at vcm
vup v1up vcm 0.01
vdown v1down vcm -0.01
xup u2up v2 v1up vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2
xdown u2down v2 v1down vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2

* leak: no input, u2 started 30 mV above and below vcm
xhigh u2high v2 vcm vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2
xlow u2low v2 vcm vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2

.ic v(u2up)={vic} v(u2down)={vic} v(u2high)={vic+start} v(u2low)={vic-start}

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v(u2up) v(u2down) v(u2high) v(u2low) v(v2)
tran 1u 480u 0 0.2u

* states read 30 us into periods 0, 2, 1 and 11, against v2
meas tran up0 find v(u2up) at=30u
meas tran up2 find v(u2up) at=110u
meas tran down0 find v(u2down) at=30u
meas tran down2 find v(u2down) at=110u
meas tran high1 find v(u2high) at=70u
meas tran high11 find v(u2high) at=470u
meas tran low1 find v(u2low) at=70u
meas tran low11 find v(u2low) at=470u
let step_mv = ((up2 - up0) - (down2 - down0))/4*1e3
let deviation1 = (high1 - low1)/2
let deviation11 = (high11 - low11)/2
let leak_per_period = 1 - (deviation11/deviation1)^0.1
echo "step_mv = $&step_mv"
echo "leak_per_period = $&leak_per_period"
.endc
.end
