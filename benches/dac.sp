* godtsc trim DAC: imaster at every code into the tsc_bias master diode, and vcm at each code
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
vmeter_ref iref dac_iref 0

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

xdac dac_iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac

* load: the real bias block, its master diode carrying imaster
vmeter_master master imaster 0
xbias master icm vbn vcm vdd 0 tsc_bias

.control
set num_threads=1
save i(vmeter_master) i(vmeter_ref) v(vcm)

let current = vector(32)
let common = vector(32)
let reference = 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let current[k] = i(vmeter_master)
  let common[k] = v(vcm)
  if k = 15
    let reference = i(vmeter_ref)
  end
  let k = k + 1
end

* DNL in the log domain
* The ideal step of code k is ln(r(k+1)/r(k)) with r = (78 + k)/(109 - k). The LSB of step k is
* that ideal step scaled by the measured over the ideal ln span (an end-point fit in ln imaster),
* and the DNL is the measured ln step over it, less 1.
let ideal = vector(32)
let k = 0
while k < 32
  let ideal[k] = ln((78 + k)/(109 - k))
  let k = k + 1
end
let scale = ln(current[31]/current[0])/(ideal[31] - ideal[0])
let dnl_max = 0
let step_max = 0
let monotonic = 1
let k = 0
while k < 31
  let dnl = abs(ln(current[k+1]/current[k])/(scale*(ideal[k+1] - ideal[k])) - 1)
  if dnl > dnl_max
    let dnl_max = dnl
  end
  let step = 100*(current[k+1]/current[k] - 1)
  if step > step_max
    let step_max = step
  end
  if current[k+1] <= current[k]
    let monotonic = 0
  end
  let k = k + 1
end

let span = current[31]/current[0]
let default_ratio = current[15]/reference
let imaster_default_ua = 1e6*current[15]
let imaster_code0_ua = 1e6*current[0]
let imaster_code31_ua = 1e6*current[31]
echo "dac_dnl_max_lsb = $&dnl_max"
echo "dac_step_max_pct = $&step_max"
echo "dac_span = $&span"
echo "dac_default_ratio = $&default_ratio"
echo "dac_monotonic = $&monotonic"
echo "dac_imaster_default_ua = $&imaster_default_ua"
echo "dac_imaster_code0_ua = $&imaster_code0_ua"
echo "dac_imaster_code31_ua = $&imaster_code31_ua"

* common mode over the codes
let vcm_min_v = minimum(common)
let vcm_max_v = maximum(common)
let vcm_code_shift_mv = 1e3*(common[31] - common[0])
echo "vcm_min_v = $&vcm_min_v"
echo "vcm_max_v = $&vcm_max_v"
echo "vcm_code_shift_mv = $&vcm_code_shift_mv"
.endc
.end
