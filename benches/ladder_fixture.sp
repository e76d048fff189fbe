* godtsc ladder fixture: supply, reference, trim word, the signal source, the next stage and tsc_ladder4
* A deck that includes this file also includes one of the clocks (ladder_cosim.sp or ladder_pulse.sp),
* sets .param code, defines the signal source "vsig sig ...", and sets vic to the vcm of an
* operating point run beforehand.

.param code=15 vic=0.95
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply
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

* signal through its 10 kOhm source, next stage of 2 pF
rsrc sig in 10k
cnext out 0 2p

xdut in out vcm iref phi1 phi2 trim4 trim3 trim2 trim1 trim0 vdd 0 tsc_ladder4

* integrating and hold nodes start at vcm (vic is set from the operating point)
.ic v(xdut.u1)={vic} v(xdut.v1)={vic} v(xdut.u2)={vic} v(xdut.v2)={vic}
+ v(xdut.u3)={vic} v(xdut.v3)={vic} v(xdut.u4)={vic} v(xdut.v4)={vic}
