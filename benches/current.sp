* godtsc current: supply current at the default code
.include $ROOT/cells/tsc_int2.spice
.include $ROOT/cells/tsc_sum.spice
.include $ROOT/cells/tsc_sh.spice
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
.endc
.end
