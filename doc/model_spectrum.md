# Long output spectrum of the real-number model

The block parameters are those that the model bench wrote in the clean-clone CI run of commit c310e90, whose circuits and model bench are those of commit 8a78a84 (`signoff run signoff/godtsc.toml`, extracted tsc_int1).

The spectrum is from the real-number model, not from transistors. The blocks are those of corner tt (model bench at tt), trimmed on the model to code 13 (fc 996.1 Hz). A 20 mV-peak tone at 999.45 Hz (655 cycles in the record, so no window is needed) ran 400 periods before 16384 held samples were read, written by `make model-spectrum` (tools/model_spectrum.py).

The model holds no noise source, so the floor is that of the arithmetic. It shows the harmonics that the pairs' third-order term makes, and nothing of the circuit's noise.

| Figure | Value |
|---|---|
| Fundamental | -34.10 dBV |
| THD, harmonics 2 to 12 | -71.5 dBc |
| Largest spur against the tone (SFDR) | 71.5 dB |
| Median bin away from the harmonics | -293.6 dBc |

| Harmonic | Level (dBc) |
|---|---|
| 2 | -157.7 |
| 3 | -71.5 |
| 4 | -224.8 |
| 5 | -134.5 |
| 6 | -279.4 |
| 7 | -203.6 |
| 8 | -300.9 |
| 9 | -266.5 |
| 10 | -297.2 |
| 11 | -294.1 |
| 12 | -305.3 |

![Output spectrum of the model](spectrum_model.png)
