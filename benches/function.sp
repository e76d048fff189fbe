* godtsc function: tone gains at the default code
.include $ROOT/cells/tsc_biquad.spice
.include $ROOT/benches/fixture.sp

* three 10 mV tones about vcm in one run
* The window holds 200 samples, a whole number of cycles of each tone, so each tone's
* component is read without the other two. Their sum stays under 30 mV, where the
* filter's distortion is below -55 dBc.
vsig sig tone_1k sin(0 10m 250)
vsig_1k tone_1k tone_4k sin(0 10m 1k)
vsig_4k tone_4k vcm sin(0 10m 4k)

.control
set num_threads=1
save v(out) v(vcm)

op
let vc = v(vcm)
alterparam vic = $&vc
reset

* 100 periods to settle, then 200 samples at 30 us into each period (phase 2)
tran 40u 11.99m 4.03m 0.5u
linearize v(out) v(vcm)
let y = v(out) - v(vcm)

let arg = 2*pi*250*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let g250 = 20*log10(sqrt(re*re + im*im)/10m)

let arg = 2*pi*1000*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let g1k = 20*log10(sqrt(re*re + im*im)/10m)

let arg = 2*pi*4000*time
let re = 2*mean(y*cos(arg))
let im = 2*mean(y*sin(arg))
let g4k = 20*log10(sqrt(re*re + im*im)/10m)

let selectivity = g1k - max(g250, g4k)
echo "gain_250_db = $&g250"
echo "gain_1k_db = $&g1k"
echo "gain_4k_db = $&g4k"
echo "selectivity_db = $&selectivity"
.endc
.end
