* godtsc bench fixture: the sources of sources.sp, the signal source resistance, the next stage
* and the whole biquad
* A deck that includes this file sets .param code, defines the signal source
* "vsig sig vcm ..." and runs "op", then sets vic to v(vcm) before the transient.

.include sources.sp
.param vic=0.95

* signal through its 10 kOhm source, next stage of 2 pF
rsrc sig in 10k
cnext out 0 2p

xdut in out vcm iref phi1 phi2 trim4 trim3 trim2 trim1 trim0 vdd 0 tsc_biquad

* integrating and hold nodes start at vcm (vic is set from the operating point)
.ic v(xdut.u1)={vic} v(xdut.v1)={vic} v(xdut.u2)={vic} v(xdut.v2)={vic}
