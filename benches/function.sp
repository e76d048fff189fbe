* godtsc function: tone gains at the default code
.include $ROOT/cells/tsc_int2.spice
.include $ROOT/cells/tsc_sum.spice
.include $ROOT/cells/tsc_sh.spice
.include $ROOT/cells/tsc_biquad.spice
.include $ROOT/benches/fixture.sp

* 10 mV tone about vcm; the window holds 200 samples, a whole number of cycles at each tone
.param tone_freq=1k
vsig sig vcm sin(0 10m {tone_freq})

.control
set num_threads=1
save v(out) v(vcm)

op
let vc = v(vcm)
alterparam vic = $&vc
reset

* 100 periods to settle, then 200 samples at 30 us into each period (phase 2)
alterparam tone_freq = 250
reset
tran 40u 11.99m 4.03m 0.25u
linearize v(out) v(vcm)
let y = v(out) - v(vcm)
let arg = 2*pi*250*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let gain = 20*log10(sqrt(re*re + im*im)/10m)
set gain_250 = "$&gain"

alterparam tone_freq = 1000
reset
tran 40u 11.99m 4.03m 0.25u
linearize v(out) v(vcm)
let y = v(out) - v(vcm)
let arg = 2*pi*1000*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let gain = 20*log10(sqrt(re*re + im*im)/10m)
set gain_1k = "$&gain"

alterparam tone_freq = 4000
reset
tran 40u 11.99m 4.03m 0.25u
linearize v(out) v(vcm)
let y = v(out) - v(vcm)
let arg = 2*pi*4000*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let gain = 20*log10(sqrt(re*re + im*im)/10m)
set gain_4k = "$&gain"

let g250 = $gain_250
let g1k = $gain_1k
let g4k = $gain_4k
let selectivity = g1k - max(g250, g4k)
echo "gain_250_db = $gain_250"
echo "gain_1k_db = $gain_1k"
echo "gain_4k_db = $gain_4k"
echo "selectivity_db = $&selectivity"
.endc
.end
