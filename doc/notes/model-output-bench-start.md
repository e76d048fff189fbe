# Model output bench read the start transient

The model bench first measured the summing stage and the sample-and-hold by stepping U1 in the first clock period and reading the held output of that period as its zero. At ss_cold this gave a gain of 0.251 from U1 against 0.333 from V1, and the model's centre gain came out 2.3 dB under the transistors' (-3.02 dB against -0.75 dB).

The cause was the start of the transient. The output buffer leaves the operating point 55 mV off at 0.5 µs and settles only late in the first phase 1, so the first held sample was not the offset of the path. Every reading after it was fine.

The bench now leaves the first period alone and steps U1 in the second period, V1 in the third and ramps U1 in the fifth. At ss_cold the two gains now read 0.334 and 0.332.
