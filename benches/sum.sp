* godtsc summing stage: gains from u1 and v1, summing-node time constant and capacitance

vdd vdd 0 {vdd}

* bias at the default code
bimaster imaster 0 i={1e-6*(temper+273.15)/300.15}
bicm icm 0 i={3/48*1e-6*(temper+273.15)/300.15}
xbias imaster icm vbn vcm vdd 0 tsc_bias

* inputs about vcm, and a test current into the summing node
vu u1 vcm dc 0 ac 1
vv v1 vcm dc 0 ac 0
iinj 0 sum dc 0 ac 0
xsum u1 v1 sum vcm vbn vdd 0 tsc_sum

* next stage, tracking (phase 1 high) into the 2 pF load
vp1 p1 0 {vdd}
vp1b p1b 0 0
xsh sum out p1 p1b vbn vdd 0 tsc_sh
cnext out 0 2p

.control
set num_threads=1
save v(sum) v(vcm)
let gain_u = 0
let gain_v = 0
let offset_mv = 0
let tau_us = 0
let node_ff = 0

* gains over +/- 30 mV
dc vu -0.03 0.03 0.06
let dsum = v(sum) - v(vcm)
let gain_u = (dsum[1] - dsum[0])/0.06
dc vv -0.03 0.03 0.06
let dsum = v(sum) - v(vcm)
let gain_v = (dsum[1] - dsum[0])/0.06
let offset_mv = 1e3*dsum[0] + 1e3*0.03*gain_v

* time constant from the -3 dB frequency
ac dec 50 1k 100meg
let hmag = mag(v(sum))
let corner_level = hmag[0]/sqrt(2)
meas ac f_corner when hmag=$&corner_level fall=1
let tau_us = 1e6/(2*pi*f_corner)

* node capacitance of the single-pole equivalent, from the impedance seen by a test current
* The load's mirror adds a slow share to the node conductance, so this is not the bare capacitance.
alter @vu[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 100meg
let zmag = mag(v(sum))
let z_level = zmag[0]/sqrt(2)
meas ac f_node when zmag=$&z_level fall=1
let node_ff = 1e15/(2*pi*f_node*zmag[0])

let gain_u_error_pct = 100*(3*gain_u - 1)
let gain_v_error_pct = 100*(3*gain_v - 1)
echo "sum_gain_u = $&gain_u"
echo "sum_gain_v = $&gain_v"
echo "sum_gain_u_error_pct = $&gain_u_error_pct"
echo "sum_gain_v_error_pct = $&gain_v_error_pct"
echo "sum_offset_mv = $&offset_mv"
echo "sum_tau_us = $&tau_us"
echo "sum_node_ff = $&node_ff"
.endc
.end
