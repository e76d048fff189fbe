* godtsc ladder clock: two-phase clock from pulse sources, phase 1 of width master cycles
* 20 ns edges through 1 kOhm as in the biquad's benches, phase 2 from 1 us after phase 1 to 39 us.

.param width=8 tau={width*250n}
vphi1 phi1_src 0 pulse(0 {vdd} 0 20n 20n {tau-20n} 40u)
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 pulse(0 {vdd} {tau+1u} 20n 20n {38u-tau-20n} 40u)
rphi2 phi2_src phi2 1k
