# Time step of the trim runs

The trim and THD runs use a maximum time step of 0.5 us. The clock edges and the step edge are breakpoints, so phase 1 is still taken in several steps, and the truncation-error control sets the step inside it.

We compared four settings on a step run of the whole biquad at tt (code 13, 27 C, 1.8 V, 72 periods, two runs side by side), with the start-up period dropped.

| Maximum step | Time | fc | Q | Centre gain |
|---|---|---|---|---|
| 0.1 us | 60.7 s | 1010.879 Hz | 1.8408 | -0.874 dB |
| 0.2 us | 46.1 s | 1010.819 Hz | 1.8421 | -0.871 dB |
| 0.5 us | 38.3 s | 1010.832 Hz | 1.8419 | -0.871 dB |
| 1 us | 36.5 s | 1010.827 Hz | 1.8420 | -0.870 dB |

A 1 kHz tone of 20 mV at code 13 read -61.35 dBc at 0.2 us and -60.88 dBc at 0.5 us, and took 0.59 and 0.51 s a clock period. With the header that signoff writes at tt, a 73-period step run took 32 to 37 s and the 350-period tone 182 s, which is 0.44 to 0.52 s a simulated clock period.
