# Trim at the corners on mismatch samples

The trim bench runs on ten mismatch samples at ss_cold and at ff_hot, with trim taken at 27 C and 1.8 V and Q and the centre gain read at the corner's own supply and temperature. `make corner-mismatch` runs it with every block as its schematic and `make corner-mismatch-drawn` with the drawn blocks extracted. Both print a table in the form below, and each table here is copied from such a run. A sample misses when fc after trim is more than 1% off, Q leaves 1.8 to 2.2, the centre gain leaves +/-1 dB or the fc step between the two codes about 1 kHz exceeds 1.5%. A sample that misses stays in its table.


## With the drawn blocks extracted

`make corner-mismatch-drawn` on commit 5220279: the trim bench on 10 mismatch samples at each corner, the drawn blocks extracted, with their fingers merged.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 15 (%) | Bracketing step (%) | Result |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 29 | +0.163 | 1.970 | -0.194 | -16.418 | 1.295 | met |
| ss_cold | 2 | 28 | +0.370 | 1.976 | -0.186 | -15.043 | 1.244 | met |
| ss_cold | 3 | 28 | -0.185 | 2.006 | -0.304 | -15.540 | 1.281 | met |
| ss_cold | 4 | 29 | +0.287 | 1.965 | -0.112 | -16.300 | 1.286 | met |
| ss_cold | 5 | 29 | +0.598 | 1.931 | -0.267 | -16.004 | 1.289 | met |
| ss_cold | 6 | 27 | -0.403 | 1.968 | -0.227 | -14.589 | 1.223 | met |
| ss_cold | 7 | 28 | -0.246 | 1.976 | -0.258 | -15.670 | 1.290 | met |
| ss_cold | 8 | 29 | +0.338 | 1.956 | -0.217 | -16.193 | 1.298 | met |
| ss_cold | 9 | 28 | -0.109 | 1.997 | +0.085 | -15.473 | 1.275 | met |
| ss_cold | 10 | 28 | -0.330 | 1.970 | -0.171 | -15.691 | 1.283 | met |
| ss_cold | sigma of fc at code 15 | | | | | 0.573 | | |
| ss_cold | worst fc after trim | | +0.598 | | | | | |
| ff_hot | 1 | 3 | -0.244 | 1.985 | -0.082 | +17.753 | 1.421 | met |
| ff_hot | 2 | 2 | +0.005 | 1.989 | -0.080 | +19.720 | 1.472 | met |
| ff_hot | 3 | 2 | -0.568 | 2.013 | -0.195 | +18.968 | 1.428 | met |
| ff_hot | 4 | 3 | -0.251 | 1.978 | -0.030 | +17.866 | 1.437 | met |
| ff_hot | 5 | 3 | +0.138 | 1.946 | -0.150 | +18.345 | 1.434 | met |
| ff_hot | 6 | 2 | +0.616 | 1.992 | -0.071 | +20.378 | 1.447 | met |
| ff_hot | 7 | 3 | +0.613 | 1.998 | -0.091 | +18.808 | 1.441 | met |
| ff_hot | 8 | 3 | -0.107 | 1.973 | -0.095 | +18.050 | 1.418 | met |
| ff_hot | 9 | 2 | -0.552 | 2.008 | +0.172 | +19.061 | 1.423 | met |
| ff_hot | 10 | 3 | +0.616 | 1.994 | -0.007 | +18.772 | 1.439 | met |
| ff_hot | sigma of fc at code 15 | | | | | 0.827 | | |
| ff_hot | worst fc after trim | | +0.616 | | | | | |

## With tsc_int1 alone drawn and extracted

`make corner-mismatch-drawn` on commit ef932f8: the trim bench on 10 mismatch samples at each corner, tsc_int1 drawn and extracted, with its fingers merged.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 15 (%) | Bracketing step (%) | Result |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 29 | -0.522 | 1.966 | -0.342 | -17.063 | 1.309 | met |
| ss_cold | 2 | 28 | -0.287 | 1.977 | -0.231 | -15.648 | 1.291 | met |
| ss_cold | 3 | 28 | -0.398 | 2.029 | -0.274 | -15.656 | 1.282 | met |
| ss_cold | 4 | 29 | +0.554 | 2.011 | +0.107 | -15.979 | 1.276 | met |
| ss_cold | 5 | 29 | -0.488 | 1.941 | -0.146 | -16.931 | 1.297 | met |
| ss_cold | 6 | 29 | -0.099 | 1.956 | -0.503 | -16.564 | 1.300 | met |
| ss_cold | 7 | 29 | +0.111 | 1.991 | -0.172 | -16.404 | 1.285 | met |
| ss_cold | 8 | 29 | +0.626 | 2.003 | +0.136 | -15.984 | 1.276 | met |
| ss_cold | 9 | 29 | -0.139 | 1.972 | -0.526 | -16.630 | 1.290 | met |
| ss_cold | 10 | 28 | -0.421 | 2.006 | -0.134 | -15.691 | 1.293 | met |
| ss_cold | sigma of fc at code 15 | | | | | 0.534 | | |
| ss_cold | worst fc after trim | | +0.626 | | | | | |
| ff_hot | 1 | 4 | +0.414 | 1.989 | -0.192 | +16.998 | 1.394 | met |
| ff_hot | 2 | 2 | -0.589 | 1.984 | -0.150 | +19.024 | 1.442 | met |
| ff_hot | 3 | 2 | -0.511 | 2.033 | -0.148 | +18.984 | 1.432 | met |
| ff_hot | 4 | 3 | +0.408 | 2.018 | +0.124 | +18.521 | 1.429 | met |
| ff_hot | 5 | 4 | +0.580 | 1.967 | +0.012 | +17.170 | 1.441 | met |
| ff_hot | 6 | 3 | -0.318 | 1.970 | -0.376 | +17.693 | 1.406 | met |
| ff_hot | 7 | 3 | -0.128 | 2.000 | -0.086 | +17.921 | 1.385 | met |
| ff_hot | 8 | 3 | +0.353 | 2.012 | +0.231 | +18.503 | 1.421 | met |
| ff_hot | 9 | 3 | -0.403 | 1.985 | -0.392 | +17.604 | 1.425 | met |
| ff_hot | 10 | 2 | -0.654 | 2.012 | -0.018 | +18.949 | 1.441 | met |
| ff_hot | sigma of fc at code 15 | | | | | 0.761 | | |
| ff_hot | worst fc after trim | | -0.654 | | | | | |

The ratio DAC (imaster = iref (78 + code)/(78 + 31 - code)) and the finger-true cells are in this run. Every one of the 20 samples trims within 1%, the worst at -0.654% (ff_hot, sample 10), and the largest bracketing step is 1.442%, so half a step stays under 0.75%.

The untrimmed centre spreads with a sigma of 0.534% at ss_cold and 0.761% at ff_hot. Twice the larger is 1.52%, under the 2.2% that the rows trim_range_low and trim_range_high hold, so those rows keep 2.2%.

## With the drawn tsc_int1 and the linear DAC

`make corner-mismatch-drawn` on commit 0feca2b, before the ratio DAC and the finger-true cells (imaster = iref (34 + code)/48, code 13 the default): the trim bench on 10 mismatch samples at each corner, tsc_int1 drawn and extracted, with its fingers merged.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 13 (%) | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 27 | -0.296 | 2.003 | -0.031 | -14.642 | met |
| ss_cold | 2 | 30 | +0.438 | 1.971 | -0.008 | -16.497 | met |
| ss_cold | 3 | 28 | +0.104 | 2.001 | +0.034 | -15.108 | met |
| ss_cold | 4 | 28 | -0.359 | 1.931 | -0.357 | -15.577 | met |
| ss_cold | 5 | 29 | +0.328 | 1.964 | -0.414 | -15.823 | met |
| ss_cold | 6 | 28 | -0.064 | 1.995 | -0.140 | -15.285 | met |
| ss_cold | 7 | 28 | +0.287 | 2.001 | -0.074 | -14.927 | met |
| ss_cold | 8 | 29 | -0.055 | 1.926 | -0.181 | -16.183 | met |
| ss_cold | 9 | 29 | +0.083 | 1.983 | +0.144 | -16.034 | met |
| ss_cold | 10 | 30 | -0.021 | 1.931 | -0.404 | -17.023 | met |
| ss_cold | sigma of fc at code 13 | | | | | 0.745 | |
| ff_hot | 1 | 1 | +0.252 | 2.018 | +0.113 | +21.107 | met |
| ff_hot | 2 | 2 | -0.277 | 1.981 | +0.106 | +18.477 | met |
| ff_hot | 3 | 1 | -0.287 | 2.010 | +0.104 | +20.477 | met |
| ff_hot | 4 | 1 | -0.867 | 1.942 | -0.231 | +19.828 | met |
| ff_hot | 5 | 2 | +0.811 | 1.984 | -0.216 | +19.445 | met |
| ff_hot | 6 | 1 | -0.602 | 2.004 | -0.020 | +20.173 | met |
| ff_hot | 7 | 1 | -0.058 | 2.007 | +0.000 | +20.738 | met |
| ff_hot | 8 | 2 | +0.213 | 1.947 | -0.035 | +18.954 | met |
| ff_hot | 9 | 2 | +0.502 | 2.001 | +0.271 | +19.152 | met |
| ff_hot | 10 | 2 | -0.837 | 1.943 | -0.276 | +17.728 | met |
| ff_hot | sigma of fc at code 13 | | | | | 1.060 | |

## With the schematic tsc_int1

`make corner-mismatch` on commit 0feca2b, before the ratio DAC and the finger-true cells (imaster = iref (34 + code)/48, code 13 the default): the trim bench on 10 mismatch samples at each corner, tsc_int1 as its schematic.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 13 (%) | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 28 | +0.250 | 1.994 | -0.149 | -15.067 | met |
| ss_cold | 2 | 29 | +0.338 | 1.975 | -0.197 | -15.822 | met |
| ss_cold | 3 | 27 | +0.426 | 2.036 | +0.052 | -13.943 | met |
| ss_cold | 4 | 28 | -0.252 | 2.000 | -0.203 | -15.539 | met |
| ss_cold | 5 | 28 | -0.092 | 1.961 | -0.100 | -15.427 | met |
| ss_cold | 6 | 29 | +0.271 | 1.949 | -0.151 | -15.887 | met |
| ss_cold | 7 | 28 | -0.459 | 2.002 | -0.273 | -15.696 | met |
| ss_cold | 8 | 28 | +0.301 | 2.048 | +0.084 | -15.030 | met |
| ss_cold | 9 | 28 | +0.177 | 2.010 | -0.262 | -15.186 | met |
| ss_cold | 10 | 28 | +0.224 | 2.083 | +0.026 | -15.133 | met |
| ss_cold | sigma of fc at code 13 | | | | | 0.563 | |
| ff_hot | 1 | 1 | -0.227 | 2.002 | -0.062 | +20.651 | met |
| ff_hot | 2 | 2 | +0.625 | 1.992 | -0.032 | +19.593 | met |
| ff_hot | 3 | 0 | -0.748 | 2.030 | +0.100 | +22.227 | met |
| ff_hot | 4 | 1 | -0.823 | 2.005 | -0.086 | +19.984 | met |
| ff_hot | 5 | 1 | -0.521 | 1.969 | -0.001 | +20.133 | met |
| ff_hot | 6 | 2 | +0.611 | 1.970 | +0.014 | +19.483 | met |
| ff_hot | 7 | 2 | +0.753 | 2.025 | -0.061 | +19.748 | met |
| ff_hot | 8 | 1 | -0.150 | 2.049 | +0.149 | +20.662 | met |
| ff_hot | 9 | 1 | -0.341 | 2.015 | -0.178 | +20.486 | met |
| ff_hot | 10 | 1 | -0.248 | 2.082 | +0.114 | +20.509 | met |
| ff_hot | sigma of fc at code 13 | | | | | 0.790 | |

The sigma of the untrimmed centre at ff_hot with the drawn core (1.06%) sets the limit of the rows trim_range_low and trim_range_high at 2.2%. The same ten draws give 0.79% on the schematic, and ten samples leave about a quarter of uncertainty on a sigma, so we take the larger.

## Earlier runs

Both runs below are on the schematic, before the DAC reached 34 fixed units of 48.

### DAC of 36 fixed units of 50

`make corner-mismatch` on commit 2b59423 (tsc_int1 without its estimated wire loads, as drawn cells lose them): the trim bench on 10 mismatch samples at each corner, tsc_int1 as its schematic.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 13 (%) | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 29 | +0.017 | 1.992 | -0.158 | -15.534 | met |
| ss_cold | 2 | 30 | +0.064 | 1.972 | -0.205 | -16.288 | met |
| ss_cold | 3 | 28 | +0.308 | 2.035 | +0.051 | -14.414 | met |
| ss_cold | 4 | 30 | +0.418 | 2.006 | -0.172 | -16.007 | met |
| ss_cold | 5 | 29 | -0.319 | 1.959 | -0.107 | -15.890 | met |
| ss_cold | 6 | 30 | +0.061 | 1.947 | -0.156 | -16.355 | met |
| ss_cold | 7 | 30 | +0.201 | 2.008 | -0.242 | -16.165 | met |
| ss_cold | 8 | 29 | +0.095 | 2.046 | +0.077 | -15.498 | met |
| ss_cold | 9 | 29 | -0.070 | 2.008 | -0.271 | -15.652 | met |
| ss_cold | 10 | 29 | -0.008 | 2.081 | +0.019 | -15.597 | met |
| ss_cold | sigma of fc at code 13 | | | | | 0.562 | |
| ff_hot | 1 | 1 | +0.103 | 2.005 | -0.048 | +19.979 | met |
| ff_hot | 2 | 1 | -0.838 | 1.979 | -0.093 | +18.912 | met |
| ff_hot | 3 | 0 | -0.314 | 2.034 | +0.117 | +21.563 | met |
| ff_hot | 4 | 1 | -0.499 | 2.008 | -0.073 | +19.309 | met |
| ff_hot | 5 | 1 | -0.196 | 1.972 | +0.012 | +19.466 | met |
| ff_hot | 6 | 2 | +0.838 | 1.972 | +0.024 | +18.812 | met |
| ff_hot | 7 | 1 | -0.741 | 2.011 | -0.122 | +19.061 | met |
| ff_hot | 8 | 1 | +0.174 | 2.053 | +0.163 | +19.988 | met |
| ff_hot | 9 | 1 | -0.014 | 2.019 | -0.163 | +19.815 | met |
| ff_hot | 10 | 1 | +0.080 | 2.086 | +0.128 | +19.841 | met |
| ff_hot | sigma of fc at code 13 | | | | | 0.795 | |



### DAC of 38 fixed units of 51

The same run on the bias chain at four times its first area, with the DAC at 38 fixed units of 51 (span 1.81), on commit 93bcb2f with the new tsc_bias. One fast sample of ten trims to code 0 at +1.93%.

| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code 13 (%) | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 28 | -0.346 | 1.991 | -0.169 | -14.578 | met |
| ss_cold | 2 | 29 | -0.319 | 1.972 | -0.217 | -15.338 | met |
| ss_cold | 3 | 27 | -0.108 | 2.034 | +0.037 | -13.456 | met |
| ss_cold | 4 | 29 | +0.021 | 2.005 | -0.184 | -15.057 | met |
| ss_cold | 5 | 29 | +0.178 | 1.967 | -0.083 | -14.931 | met |
| ss_cold | 6 | 29 | -0.275 | 1.944 | -0.168 | -15.403 | met |
| ss_cold | 7 | 29 | -0.084 | 2.006 | -0.253 | -15.212 | met |
| ss_cold | 8 | 28 | -0.189 | 2.043 | +0.067 | -14.540 | met |
| ss_cold | 9 | 28 | -0.315 | 2.006 | -0.280 | -14.700 | met |
| ss_cold | 10 | 28 | -0.262 | 2.078 | +0.010 | -14.640 | met |
| ss_cold | sigma of fc at code 13 | | | | | 0.564 | |
| ff_hot | 1 | 0 | +0.506 | 2.009 | -0.029 | +21.491 | met |
| ff_hot | 2 | 0 | -0.480 | 1.982 | -0.078 | +20.414 | met |
| ff_hot | 3 | 0 | +1.926 | 2.056 | +0.211 | +23.069 | missed: fc |
| ff_hot | 4 | 0 | -0.129 | 2.012 | -0.057 | +20.815 | met |
| ff_hot | 5 | 0 | +0.198 | 1.976 | +0.029 | +20.978 | met |
| ff_hot | 6 | 0 | -0.587 | 1.959 | -0.032 | +20.311 | met |
| ff_hot | 7 | 0 | -0.352 | 2.015 | -0.106 | +20.569 | met |
| ff_hot | 8 | 0 | +0.514 | 2.056 | +0.179 | +21.497 | met |
| ff_hot | 9 | 0 | +0.409 | 2.023 | -0.143 | +21.325 | met |
| ff_hot | 10 | 0 | +0.482 | 2.090 | +0.145 | +21.349 | met |
| ff_hot | sigma of fc at code 13 | | | | | 0.796 | |

