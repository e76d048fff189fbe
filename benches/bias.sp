* godtsc bias: vcm, the tail unit's current and the bias supply current
vdd vdd 0 {vdd}

* imaster as the DAC sinks it at the default code, 1 uA PTAT, and icm, a sixteenth of it
vdd_bias vdd_bias 0 {vdd}
vmeter imaster sink 0
bimaster sink 0 i={1e-6*(temper+273.15)/300.15}
vmeter_cm icm sink_cm 0
bicm sink_cm 0 i={1e-6/16*(temper+273.15)/300.15}
xbias imaster icm vbn vcm vdd_bias 0 tsc_bias

* one tsc_gm finger at rest, inputs and output at vcm, on a supply of its own
* All of its supply current is the tail current, with the tail drain where the pair puts it.
vdd_gm vdd_gm 0 {vdd}
vout out vcm 0
xgm vcm vcm out vbn vdd_gm 0 tsc_gm fingers=1

* a bare tail unit (4/16) with its drain at 0.4 V
vtail tail_drain 0 0.4
xtail tail_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vcm) v(vbn) v(imaster) v(xgm.tail) i(vdd_bias) i(vdd_gm) i(vmeter) i(vmeter_cm) i(vtail)
op

let vcm_v = v(vcm)
let vbn_v = v(vbn)
let tail_na = -1e9*i(vdd_gm)
let tail_vds_v = v(xgm.tail)
let tail_04_na = -1e9*i(vtail)
let bias_idd_ua = -1e6*i(vdd_bias)
let bias_extra_ua = bias_idd_ua - 1e6*i(vmeter) - 1e6*i(vmeter_cm)
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "tail_na = $&tail_na"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_04_na = $&tail_04_na"
echo "bias_idd_ua = $&bias_idd_ua"
echo "bias_extra_ua = $&bias_extra_ua"
.endc
.end
