# THD against amplitude at the slow corner and the highest code

The whole biquad runs at ss_cold (ss, 0 C, 1.62 V, high R and C) at code 31, where the tails carry the most current and the input pairs have the least headroom, with a tone at 1 kHz. Each amplitude is one run of 100 periods before 250 held samples. `make thd-sweep` prints the table, and the one below is copied from such a run (schematic).

`make thd-sweep` on commit 09615b4: ss_cold, code 31, tsc_int1 schematic, 100 periods before 250 held samples.

| Amplitude (mV peak) | Output (mV peak) | THD (dBc) | At most -40 dBc |
|---|---|---|---|
| 20 | 19.6 | -64.6 | yes |
| 30 | 29.2 | -58.9 | yes |
| 40 | 38.7 | -54.1 | yes |
| 50 | 48.0 | -49.9 | yes |
| 60 | 57.1 | -46.1 | yes |
| 70 | 65.6 | -42.7 | yes |
| 80 | 73.7 | -39.8 | no |
| 90 | 81.3 | -37.2 | no |

The input range at -40 dBc is 79 mV peak at this corner and code, where 80 mV reads -39.8 dBc. This run has the ratio DAC, whose code 31 gives 109/78 of iref, and the finger-true cells.

The same sweep on commit ded132f, with the linear DAC of 34 fixed units of 48 (code 31 at 65/48 of iref):

`make thd-sweep` on commit ded132f: ss_cold, code 31, tsc_int1 schematic, 100 periods before 250 held samples.

| Amplitude (mV peak) | Output (mV peak) | THD (dBc) | At most -40 dBc |
|---|---|---|---|
| 20 | 19.5 | -64.1 | yes |
| 30 | 29.2 | -58.6 | yes |
| 40 | 38.7 | -54.0 | yes |
| 50 | 48.0 | -49.7 | yes |
| 60 | 56.9 | -46.0 | yes |
| 70 | 65.3 | -42.7 | yes |
| 80 | 73.4 | -39.9 | no |
| 90 | 80.8 | -37.4 | no |

The input range at -40 dBc is 79 mV peak at this corner and code, where 80 mV reads -39.9 dBc.

The same sweep with the DAC of 36 fixed units of 50, before the last change to 34 of 48:

`make thd-sweep` on commit 2b59423 (tsc_int1 without its estimated wire loads): ss_cold, code 31, tsc_int1 schematic, 100 periods before 250 held samples.

| Amplitude (mV peak) | Output (mV peak) | THD (dBc) | At most -40 dBc |
|---|---|---|---|
| 20 | 19.5 | -64.1 | yes |
| 30 | 29.2 | -58.8 | yes |
| 40 | 38.6 | -54.5 | yes |
| 50 | 47.8 | -50.4 | yes |
| 60 | 56.6 | -46.8 | yes |
| 70 | 65.1 | -43.6 | yes |
| 80 | 73.0 | -40.8 | yes |
| 90 | 80.3 | -38.3 | no |

Before vcm was fed from iref ahead of the trim, vcm rose to 1.014 V at this corner and code, and the same sweep read -56.1 dBc at 20 mV, -42.7 dBc at 50 mV and -32.4 dBc at 90 mV (commit 93bcb2f, a run outside CI).
