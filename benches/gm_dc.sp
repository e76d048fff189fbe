* gm_dc: tsc_gm finger gm, output conductance, offset and linearity
.param vcm=0.95

vdd vdd 0 {vdd}

* tail-unit diode fed 44 nA
ibias vdd vbn 44n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one finger at vcm, output held at vcm
vp1 inp1 0 dc {vcm} ac 0.5
vn1 inn1 0 dc {vcm} ac -0.5
vo1 out1 0 {vcm}
x1 inp1 inn1 out1 vbn vdd 0 tsc_gm fingers=1

* output conductance
vc2 in2 0 {vcm}
vo2 out2 0 dc {vcm} ac 1
x2 in2 in2 out2 vbn vdd 0 tsc_gm fingers=1

* four fingers
vp4 inp4 0 dc {vcm} ac 0.5
vn4 inn4 0 dc {vcm} ac -0.5
vo4 out4 0 {vcm}
x4 inp4 inn4 out4 vbn vdd 0 tsc_gm fingers=4

* headroom: inputs and output at the ends of vcm +/- 150 mV, vcm from 0.9 to 1.0 V
vp11 inp11 0 dc 0.75 ac 0.5
vn11 inn11 0 dc 0.75 ac -0.5
vo11 out11 0 1.05
x11 inp11 inn11 out11 vbn vdd 0 tsc_gm fingers=1
vp12 inp12 0 dc 0.85 ac 0.5
vn12 inn12 0 dc 0.85 ac -0.5
vo12 out12 0 1.15
x12 inp12 inn12 out12 vbn vdd 0 tsc_gm fingers=1
vp13 inp13 0 dc 1.15 ac 0.5
vn13 inn13 0 dc 1.15 ac -0.5
vo13 out13 0 0.85
x13 inp13 inn13 out13 vbn vdd 0 tsc_gm fingers=1
vp14 inp14 0 dc 1.05 ac 0.5
vn14 inn14 0 dc 1.05 ac -0.5
vo14 out14 0 0.75
x14 inp14 inn14 out14 vbn vdd 0 tsc_gm fingers=1

* large-signal transfer, differential input about vcm
vd5 d5 0 0
vcm5 cm5 0 {vcm}
ep5 inp5 cm5 d5 0 0.5
en5 inn5 cm5 d5 0 -0.5
vo5 out5 0 {vcm}
x5 inp5 inn5 out5 vbn vdd 0 tsc_gm fingers=1

.control
set num_threads=1
op
let ioff_na = i(vo1)*1e9
echo "ioff_na = $&ioff_na"
let ioff = i(vo1)

* current out of "out" is taken as positive, so a sign error shows as a negative gm
ac lin 1 1 1
let gm1 = real(i(vo1))
let gds1 = -real(i(vo2))
let gm_us = gm1*1e6
let gds_ns = gds1*1e9
let gm_gds = gm1/gds1
let gm_ratio_nf4 = real(i(vo4))/(4*gm1)
let offset_mv = op1.ioff/gm1*1e3
let r11 = real(i(vo11))/gm1
let r12 = real(i(vo12))/gm1
let r13 = real(i(vo13))/gm1
let r14 = real(i(vo14))/gm1
let gm_headroom_min = min(min(r11, r12), min(r13, r14))
let gm_headroom_max = max(max(r11, r12), max(r13, r14))
echo "gm_us = $&gm_us"
echo "gds_ns = $&gds_ns"
echo "gm_gds = $&gm_gds"
echo "gm_ratio_nf4 = $&gm_ratio_nf4"
echo "offset_mv = $&offset_mv"
echo "gm_headroom_min = $&gm_headroom_min"
echo "gm_headroom_max = $&gm_headroom_max"

* HD3 of a 30 mV-peak differential sine, from the odd part of the DC transfer at 15 and 30 mV
dc vd5 -0.03 0.03 0.0075
let i5 = i(vo5)
let odd30 = (i5[8]-i5[0])/2
let odd15 = (i5[6]-i5[2])/2
let cubic = (odd30-2*odd15)/0.75
let hd3_db = 20*log10(abs(cubic/4)/abs(odd30-cubic))
echo "hd3_db = $&hd3_db"
.endc
.end
