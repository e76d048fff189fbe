# THD of the real-number model against amplitude

The block parameters are those that the model bench wrote in the clean-clone CI run of commit c310e90, whose circuits and model bench are those of commit 8a78a84 (`signoff run signoff/godtsc.toml`, extracted tsc_int1).

The tables and the plot are from the real-number model, not from transistors. The model's only nonlinearity is the third-order term of the transconductor pairs, measured on one finger by the model bench at each corner, so these figures show how that term grows with amplitude and leave out the buffers' and the summing stage's own distortion.

The transistor THD sweep (doc/thd_sweep.md, ss_cold at code 31) read -64.1 dBc at 20 mV and -39.9 dBc at 80 mV, where the model reads -70.2 dBc and -49.0 dBc at ss_cold and its own trimmed code. The model therefore reads too little distortion and cannot stand in for the transistors on linearity.

Each corner was first trimmed on the model with the project's trim search. A tone at 1 kHz then ran 200 periods before 1000 held samples (40 tone cycles) were read, written by `make model-thd` (tools/model_thd.py). The parameter files are those that the model bench wrote.

| Corner | Parameters | Code after trim | fc after trim |
|---|---|---|---|
| tt | model bench at tt | 13 | 996.1 Hz (-0.39%) |
| ss_cold | model bench at ss_cold | 29 | 999.3 Hz (-0.07%) |
| ff_hot | model bench at ff_hot | 2 | 1005.5 Hz (+0.55%) |

| Amplitude (mV peak) | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 5 | -95.5 | -94.1 | -97.0 |
| 10 | -83.5 | -82.1 | -84.9 |
| 20 | -71.6 | -70.2 | -73.0 |
| 30 | -64.7 | -63.4 | -66.1 |
| 40 | -60.0 | -58.7 | -61.4 |
| 50 | -56.6 | -55.3 | -57.8 |
| 60 | -53.9 | -52.7 | -55.0 |
| 70 | -51.7 | -50.6 | -52.8 |
| 80 | -50.0 | -49.0 | -50.9 |
| 90 | -48.7 | -47.7 | -49.4 |

![THD of the model against amplitude](thd_model.png)
