* godtsc bench sources: supply, reference, clock and trim word as the specification feeds the macro
* A deck that includes this file may set .param code (default 15) after it.

.param code=15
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

* two-phase clock, 20 ns edges through 1 kOhm: phase 1 high 2 us, phase 2 from 3 us to 39 us
vphi1 phi1_src 0 pulse(0 {vdd} 0 20n 20n 1.98u 40u)
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 pulse(0 {vdd} 3u 20n 20n 35.98u 40u)
rphi2 phi2_src phi2 1k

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
