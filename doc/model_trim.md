# Trim outcome of the real-number model over mismatch draws

The block parameters are those that the model bench wrote in the clean-clone CI run of commit c310e90, whose circuits and model bench are those of commit 8a78a84 (`signoff run signoff/godtsc.toml`, extracted tsc_int1).

Every figure below is from the real-number model, not from transistors. At each corner the block parameters that the model bench measured were redrawn 300 times (seed 1), and the project's trim search was run on each draw exactly as it runs on the transistor biquad: a 10 mV step, the step fit, and the secant on ln fc. A draw fails when fc after trim is more than 1% off 1 kHz, Q is outside 1.8 to 2.2, or the centre gain is more than 1 dB off. Written by `make model-trim` (tools/model_trim.py).

Note that the model reads fc 1.0% to 1.3% under the transistors at the same code and corner (model bench), so the codes here sit about one step above those that the transistor trim finds.

## Draws

The sigmas were measured on 30 mismatch samples at tt of the model_mismatch bench (build/model_mismatch/spec/model_mismatch), which holds one of each block as the integrators use it, and they are applied unchanged at every corner. The DAC's own unit mismatch is not drawn, because the DAC table stays that of the corner. The shared sigma of gm below is smaller than the 0.56% to 1.06% sigma of the untrimmed centre that ten transistor samples showed at the end corners (doc/corner_mismatch.md), so these draws press less on the ends of the trim range than the transistor samples did.

| Parameter | Sigma | Measured as |
|---|---|---|
| Every gm together (bias chain) | 0.410% | shared part of ln gm of the three transconductors |
| gm11, gm12, gm21 alone | 0.894%, 0.883%, 0.808% | 4, 5 and 6 fingers, less the shared part |
| cint1, cint2 | 0.0053%, 0.0065% | four MIM units each, at 100 kHz |
| 1 - gain1, 1 - gain2 | 4.1%, 3.9% | hold buffer over +/-30 mV |
| offset1, offset2 | 1.83 mV, 1.70 mV | hold buffer at vcm |

## Outcome

| Corner | Parameters | Draws | Failures | Codes | fc after trim | Q | Centre gain |
|---|---|---|---|---|---|---|---|
| tt | model bench at tt | 300 | 0 | 12 to 15 | -0.66% to +0.66% (sigma 0.39%) | 1.905 to 2.101 | -0.23 to +0.08 dB |
| ss_cold | model bench at ss_cold | 300 | 0 | 27 to 31 | -0.78% to +0.47% (sigma 0.28%) | 1.913 to 2.096 | -0.16 to +0.08 dB |
| ff_hot | model bench at ff_hot | 300 | 0 | 0 to 3 | -0.90% to +0.89% (sigma 0.52%) | 1.916 to 2.091 | -0.23 to +0.04 dB |

### Codes after trim

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 81 |
| 2 | 0 | 0 | 206 |
| 3 | 0 | 0 | 12 |
| 12 | 20 | 0 | 0 |
| 13 | 163 | 0 | 0 |
| 14 | 111 | 0 | 0 |
| 15 | 6 | 0 | 0 |
| 27 | 0 | 3 | 0 |
| 28 | 0 | 58 | 0 |
| 29 | 0 | 142 | 0 |
| 30 | 0 | 79 | 0 |
| 31 | 0 | 18 | 0 |

### fc after trim

| fc error | tt | ss_cold | ff_hot |
|---|---|---|---|
| -1.50% to -1.25% | 0 | 0 | 0 |
| -1.25% to -1.00% | 0 | 0 | 0 |
| -1.00% to -0.75% | 0 | 1 | 25 |
| -0.75% to -0.50% | 43 | 0 | 39 |
| -0.50% to -0.25% | 62 | 70 | 30 |
| -0.25% to +0.00% | 46 | 67 | 42 |
| +0.00% to +0.25% | 54 | 88 | 46 |
| +0.25% to +0.50% | 58 | 74 | 45 |
| +0.50% to +0.75% | 37 | 0 | 43 |
| +0.75% to +1.00% | 0 | 0 | 30 |
| +1.00% to +1.25% | 0 | 0 | 0 |
| +1.25% to +1.50% | 0 | 0 | 0 |
| outside, or no result | 0 | 0 | 0 |

## Failures

No draw failed.
