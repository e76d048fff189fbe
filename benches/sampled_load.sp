* godtsc sampled load: a next stage that samples out in phase 2 and is reset in phase 1
.include $ROOT/cells/tsc_biquad.spice
.include $ROOT/benches/fixture.sp

vsig sig vcm sin(0 10m 1k)

* next stage: 2 pF switched onto out while phase 2 is high, reset in phase 1
* The reset level is a copy of vcm from the operating point, to avoid loading the macro's vcm pin.
vreset reset_level 0 {vic}
vs2 s2 0 pulse(0 {vdd} 3u 20n 20n 35.98u 40u)
vs2b s2b 0 pulse({vdd} 0 3u 20n 20n 35.98u 40u)
vs1 s1 0 pulse(0 {vdd} 0 20n 20n 1.98u 40u)
vs1b s1b 0 pulse({vdd} 0 0 20n 20n 1.98u 40u)
xsn out s2 sample 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp out s2b sample vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn sample s1 reset_level 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp sample s1b reset_level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
csample sample 0 2p

.control
set num_threads=1
save v(out) v(vcm) v(sample)

op
let vc = v(vcm)
alterparam vic = $&vc
reset

* 100 periods to settle, then two tone cycles on a 100 ns grid (400 points a period)
tran 100n 6m 4m 0.1u
linearize v(out) v(vcm) v(sample)
let arg = 2*pi*1000*time
let index = vector(length(time))
let slot = index - 400*floor(index/400)

* held value just after phase 1 (2.9 us), before the next stage connects
let held = 1/(1 + 1e6*abs(slot - 29))
* next stage's sample late in phase 2 (38 us)
let taken = 1/(1 + 1e6*abs(slot - 380))

let y = v(out) - v(vcm)
let w = v(sample) - v(vcm)
let yr = mean(held*y*cos(arg))
let yi = mean(held*y*sin(arg))
let wr = mean(taken*w*cos(arg))
let wi = mean(taken*w*sin(arg))
let loss = 20*log10(sqrt(wr*wr + wi*wi)/sqrt(yr*yr + yi*yi))
echo "sampled_loss_db = $&loss"
.endc
.end
