# THD against amplitude at the slow corner and the highest code

The whole biquad runs at ss_cold (ss, 0 C, 1.62 V, high R and C) at code 31, where the tails carry the most current and the input pairs have the least headroom, with a tone at 1 kHz. Each amplitude is one run of 100 periods before 250 held samples. `make thd-sweep` prints the table, and the one below is copied from such a run (schematic).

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

Before vcm was fed from iref ahead of the trim, vcm rose to 1.014 V at this corner and code, and the same sweep read -56.1 dBc at 20 mV, -42.7 dBc at 50 mV and -32.4 dBc at 90 mV (commit 93bcb2f, a run outside CI). The input range at -40 dBc is now 80 mV peak at the worst corner and code.
