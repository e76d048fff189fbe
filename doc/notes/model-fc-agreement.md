# Model reads fc about 1.2% low

At the default code the real-number model reads the centre 1.01% (ss_cold) to 1.26% (ff_hot) under the transistor biquad, and Q 0.2% to 0.7% under it, while the centre gains agree within 0.1 dB. The limit is 2%, so the margin is about 0.7%.

We looked for the cause at ss_cold. The step run of the whole biquad was repeated with U1, V1, U2, V2 and the input saved, and the per-period equations were fitted to those states (leaks held at the block figures). Against the integrator block benches:

| Coefficient | Block bench | In the loop |
|---|---|---|
| k11, on V1 | 0.14842 | 0.14779 |
| k11, on the input | 0.14842 | 0.14515 |
| k12 | 0.18578 | 0.18534 |
| k21 | 0.22514 | 0.22698 |

The loop's coefficients give 837.1 Hz in the model's equations against 834.9 Hz from the block benches, so they explain about a quarter of the gap to the transistors' 843.1 Hz. The rest was not found. A block bench with only the two k11 instances on the shared bias read k11 within 0.001%, so the eight instances of the bench do not disturb vbn.

An input coefficient 2% under k11 lowers the centre gain by about 0.2 dB and leaves fc. The model has no term for it, yet its centre gain agrees within 0.1 dB at all three corners, so something else offsets it there. We have not separated what.
