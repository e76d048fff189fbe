* tsc_bias alone: vcm and the tail unit's current at both ends of the trim range
.param share=1

vdd vdd 0 {vdd}

* imaster as the DAC sinks it, share times a 1 uA PTAT reference, and icm a sixteenth of the reference
vdd_bias vdd_bias 0 {vdd}
vmeter imaster sink 0
bimaster sink 0 i={share*1e-6*(temper+273.15)/300.15}
vmeter_cm icm sink_cm 0
bicm sink_cm 0 i={1e-6/16*(temper+273.15)/300.15}
xbias imaster icm vbn vcm vdd_bias 0 tsc_bias

* one tsc_gm finger at rest on a supply of its own, inputs and output at vcm
* All of its supply current is the tail current, with the tail drain where the pair puts it.
vdd_gm vdd_gm 0 {vdd}
vout out vcm 0
xgm vcm vcm out vbn vdd_gm 0 tsc_gm fingers=1

.control
set num_threads=1
save v(vcm) i(vdd_gm) i(vmeter)

* code 0: imaster over iref is (78 + code)/(109 - code)
alterparam share = 0.7155963
reset
op
let vcm_v = v(vcm)
let tail_code0_per_ua = -1e3*i(vdd_gm)/i(vmeter)
echo "vcm_v = $&vcm_v"
echo "tail_code0_per_ua = $&tail_code0_per_ua"

* code 31
alterparam share = 1.3974359
reset
op
let vcm_v = v(vcm)
let tail_code31_per_ua = -1e3*i(vdd_gm)/i(vmeter)
echo "vcm_v = $&vcm_v"
echo "tail_code31_per_ua = $&tail_code31_per_ua"
.endc
.end
