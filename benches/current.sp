* godtsc current: supply current at the default code and at the highest code
.include $ROOT/cells/tsc_biquad.spice
.include $ROOT/benches/fixture.sp

vsig sig vcm 0

.control
set num_threads=1
save i(vdd) v(vcm)

op
let vc = v(vcm)
alterparam vic = $&vc
reset

* average over five whole clock periods after five to settle
tran 1u 400u 200u 0.25u
meas tran idd_avg avg i(vdd) from=200u to=400u
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"

* highest code, which sets every tail at its largest current
alterparam code = 31
reset
op
let vc = v(vcm)
alterparam vic = $&vc
reset
tran 1u 400u 200u 0.25u
meas tran idd_high avg i(vdd) from=200u to=400u
let idd = -idd_high*1e6
echo "idd_code31_ua = $&idd"
.endc
.end
