* godtsc bias: vcm, the tail unit's current and the bias supply current
vdd vdd 0 {vdd}

* imaster as the DAC sinks it at the default code, 1 uA PTAT
vdd_bias vdd_bias 0 {vdd}
vmeter imaster sink 0
bimaster sink 0 i={1e-6*(temper+273.15)/300.15}
xbias imaster vbn vcm vdd_bias 0 tsc_bias

* one tsc_gm finger at rest, inputs and output at vcm, on a supply of its own
* All of its supply current is the tail current, with the tail drain near 0.4 V.
vdd_gm vdd_gm 0 {vdd}
vout out vcm 0
xgm vcm vcm out vbn vdd_gm 0 tsc_gm nf=1

.control
set num_threads=1
save v(vcm) v(vbn) v(imaster) v(xgm.tail) i(vdd_bias) i(vdd_gm) i(vmeter)
op

let vcm_v = v(vcm)
let vbn_v = v(vbn)
let tail_na = -1e9*i(vdd_gm)
let tail_vds_v = v(xgm.tail)
let bias_idd_ua = -1e6*i(vdd_bias)
let bias_extra_ua = bias_idd_ua - 1e6*i(vmeter)
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "tail_na = $&tail_na"
echo "tail_vds_v = $&tail_vds_v"
echo "bias_idd_ua = $&bias_idd_ua"
echo "bias_extra_ua = $&bias_extra_ua"
.endc
.end
