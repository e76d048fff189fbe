# Output lag in the trim fit

The held output follows c (U1 + V1) through the output buffer's time constant Tb during phase 1. The step fit keeps a free numerator (b2, b1, b0), which absorbs most of that lag. The lag still adds a real pole at exp(-2 us / Tb), which a second-order model cannot hold, so a small error is left in fc.

| Tb | True fc | Fitted fc | True Q | Fitted Q | True gain | Fitted gain |
|---|---|---|---|---|---|---|
| 0.3 us | 992.34 Hz | 992.32 Hz | 1.9915 | 1.9915 | -0.037 dB | -0.037 dB |
| 1.2 us | 991.37 Hz | 987.54 Hz | 1.9969 | 1.9974 | -0.105 dB | -0.107 dB |

These use the circuit's integers (k11 0.17622, k12 0.22028, k21 0.26433, c 1/3). At 1.2 us the fit reads fc 0.39% low, so trim would leave the part about 0.4% high. The output buffer is sized for Tb under 0.25 us, where the error is under 0.01%. A fit with the numerator fixed at b (z^2 - 1) reads Q 2.90 and +1.88 dB at 1.2 us.

Leaving the first sample after the step out of the output-error residual brings the 1.2 us case to 0.06%, but it also drops the only sample that sets b2. We kept the full window.
