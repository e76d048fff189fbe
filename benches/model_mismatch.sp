* godtsc model mismatch: the blocks behind the model's parameters, one of each as the integrators use them
.param code=15
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vdd vdd 0 {vdd}

* PTAT reference, 1 uA at 27 C, 100 MOhm output resistance
biref 0 iref i={1e-6*(temper+273.15)/300.15}
rref iref 0 100meg

* static trim word through 10 kOhm
vtrim4 trim4_src 0 {vdd*bit4}
rtrim4 trim4_src trim4 10k
vtrim3 trim3_src 0 {vdd*bit3}
rtrim3 trim3_src trim3 10k
vtrim2 trim2_src 0 {vdd*bit2}
rtrim2 trim2_src trim2 10k
vtrim1 trim1_src 0 {vdd*bit1}
rtrim1 trim1_src trim1 10k
vtrim0 trim0_src 0 {vdd*bit0}
rtrim0 trim0_src trim0 10k

* bias chain
xdac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
vmeter master imaster 0
xbias master icm vbn vcm vdd 0 tsc_bias

* The sources below hang on a copy of vcm, so that their currents do not disturb it.
evcm vcm_copy 0 vcm 0 1

* transconductors of k11, k12 and k21, outputs held at vcm
vd d 0 0
ep inp vcm_copy d 0 0.5
en inn vcm_copy d 0 -0.5
vo11 out11 vcm_copy 0
vo12 out12 vcm_copy 0
vo21 out21 vcm_copy 0
xgm11 inp inn out11 vbn vdd 0 tsc_gm fingers=4
xgm12 inp inn out12 vbn vdd 0 tsc_gm fingers=5
xgm21 inp inn out21 vbn vdd 0 tsc_gm fingers=6

* hold buffers in unity feedback, each with its hold load
vb b 0 0
eb bin vcm_copy b 0 1
xbuf1 bin hold1 vbn vdd 0 tsc_buf fingers=11
xcfix1 hold1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbuf2 bin hold2 vbn vdd 0 tsc_buf fingers=11
xcfix2 hold2 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* integrating capacitors, four units each
vc1 c1 0 dc 0.95 ac 1
xcint11 c1 0 sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint12 c1 0 sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint13 c1 0 sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
xcint14 c1 0 sky130_fd_pr__cap_mim_m3_1 w=34.91 l=34.91
vc2 c2 0 dc 0.95 ac 1
xcint21 c2 0 sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint22 c2 0 sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint23 c2 0 sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94
xcint24 c2 0 sky130_fd_pr__cap_mim_m3_1 w=34.94 l=34.94

.control
set num_threads=1

* transconductance over +/-10 mV, and the bias current
dc vd -0.01 0.01 0.01
let imaster_ua = i(vmeter)[1]*1e6
let gm11_us = (i(vo11)[2] - i(vo11)[0])/0.02*1e6
let gm12_us = (i(vo12)[2] - i(vo12)[0])/0.02*1e6
let gm21_us = (i(vo21)[2] - i(vo21)[0])/0.02*1e6
echo "imaster_ua = $&imaster_ua"
echo "gm11_us = $&gm11_us"
echo "gm12_us = $&gm12_us"
echo "gm21_us = $&gm21_us"

* buffer gain and offset over +/-30 mV
dc vb -0.03 0.03 0.03
let buf1_gain = (v(hold1)[2] - v(hold1)[0])/0.06
let buf2_gain = (v(hold2)[2] - v(hold2)[0])/0.06
let buf1_offset_mv = (v(hold1)[1] - v(bin)[1])*1e3
let buf2_offset_mv = (v(hold2)[1] - v(bin)[1])*1e3
echo "buf1_gain = $&buf1_gain"
echo "buf2_gain = $&buf2_gain"
echo "buf1_offset_mv = $&buf1_offset_mv"
echo "buf2_offset_mv = $&buf2_offset_mv"

* capacitance at 100 kHz
ac lin 1 100k 100k
let cint1_pf = -imag(i(vc1))/(2*pi*100e3)*1e12
let cint2_pf = -imag(i(vc2))/(2*pi*100e3)*1e12
echo "cint1_pf = $&cint1_pf"
echo "cint2_pf = $&cint2_pf"
.endc
.end
