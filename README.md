# godtsc

godtsc is a second-order bandpass filter for the carrier channel of an AC-excited bridge sensor,
built as a transconductor switched-capacitor (TSC) hard macro on sky130A. It is centred at 1 kHz
with a Q of 2 and unity centre gain, runs from a 25 kHz two-phase clock with a 2 µs phase 1, and
draws 7.5 µA at the typical corner. A 5-bit trim word, found by a production trim search, holds the centre within 1%.

The filter realizes

    H(z) = 0.05853 (z² − 1) / (z² − 1.82378 z + 0.88293)

During phase 1 each transconductor pours a charge gm·τ·v into a 10 pF integrating capacitor, and
during phase 2 a unity-gain buffer copies each integrator onto its 1 pF hold capacitor. Every
coefficient is a ratio of transconductor fingers times τ/C, so no amplifier is wrapped around an
integrator and the only closed loops are the unity-feedback buffers. The circuit follows M. A. Tan,
"Biquadratic Transconductance Switched-Capacitor Filters" (sections II and III), with the
integrator and summing circuits of that paper.

## The macro

godtsc is delivered as one hard macro, tsc_biquad: the GDS that layout/tsc_biquad.py places from
the seven drawn blocks (`make layout`, build/gds/tsc_biquad.gds) and the LEF abstract that Magic
writes from it (`make lef`, build/lef/tsc_biquad.lef). Neither is committed. The macro is 561.0 µm ×
529.4 µm (0.297 mm²). The bias and the trim DAC sit in the bottom row, and the clock buffers, the
two integrators (tsc_int1 mirrored, so its channel faces the summing stage), the summing stage and
the output sample-and-hold in the top row. A channel between the rows carries the four phases and a
vdd and a vss rail, and a channel over the top row carries v1, v2, vcm and vbn. A vdd ring on an
n-tap in its own well runs round the whole macro outside a vss ring on a p-tap.

![tsc_biquad as drawn](doc/tsc_biquad_layout.png)

Every pin is on the macro's edge, labelled on metal in the top cell. The table is typed out from the
LEF by tools/datasheet.py; positions are along the pin's side from the lower-left corner.

<!-- pin table: typed out by tools/datasheet.py -->
From the LEF that Magic writes from the drawn top (make lef).

Outline 561.02 µm × 529.41 µm (0.297 mm²), origin at the lower-left corner.

| Pin | Direction | Use | Side | Layer | Position (µm) | Width (µm) |
|---|---|---|---|---|---|---|
| phi1 | input | signal | west | met3 | 251.57 | 0.40 |
| phi2 | input | signal | west | met3 | 314.82 | 0.40 |
| vdd | inout | power | north | met4 | 20.00 | 4.00 |
| vss | inout | ground | north | met4 | 28.00 | 4.00 |
| vcm | output | analog | north | met4 | 52.38 | 0.40 |
| in | input | analog | north | met4 | 368.22 | 0.40 |
| out | output | analog | north | met4 | 478.30 | 0.40 |
| iref | input | analog | south | met4 | 371.42 | 0.40 |
| trim0 | input | signal | south | met4 | 373.42 | 0.40 |
| trim1 | input | signal | south | met4 | 375.42 | 0.40 |
| trim2 | input | signal | south | met4 | 377.42 | 0.40 |
| trim3 | input | signal | south | met4 | 379.42 | 0.40 |
| trim4 | input | signal | south | met4 | 381.42 | 0.40 |
<!-- end of pin table -->

The electrical figures under Results come from the clean-clone CI run of commit 79e3149, whose
whole-biquad benches simulate the drawn macro's own extraction, with every route between the blocks.

## Block diagram

```
            iref   trim[4:0]
              |        |
          +---v--------v---+  imaster  +----------+  vbn (every tail)
          |    tsc_dac     |---------->| tsc_bias |-------------------------+
          +----------------+           +----------+--> vcm                 |
                                                                           |
 phi1,phi2 --> tsc_clk --> p1 p1b p2 p2b (every switch)                    |
                                                                           |
        +----------------------------+        +-------------------------+  |
 in --->| tsc_int1                   |  v1    | tsc_int2                |  |
        | gm_a (4): in - v1          |------->| gm_c (6): v1 - vcm      |  |
        | gm_b (5): vcm - v2         |<-------|  -> u2, hold -> v2      |  |
        |  -> u1 (10 pF), hold -> v1 |  v2    +-------------------------+  |
        +----------------------------+                                     |
              | u1, v1                                                     |
        +-----v-------------+  sum   +--------------------------------+    |
        | tsc_sum           |------->| tsc_sh                         |--> out
        | (u1 + v1)/3       |        | track buffer, p1 switch, 1 pF, |
        +-------------------+        | output buffer                  |
                                     +--------------------------------+
```

## Results

The table is signoff's spec/table.md from the whole `signoff run signoff/godtsc.toml` that `.ci/run`
made in a clean clone of commit 79e3149 with an empty HOME, which ended SIGNOFF PASS. The last column,
added here, says which netlist made each figure. "Drawn macro extracted" means the whole biquad as
the drawn tsc_biquad, extracted by signoff (capacitance only) with its parallel fingers merged into
the finger-true form, so every route between the blocks counts. The block benches (charge, dac,
sum, stability) take each drawn block's own merged extraction. signoff labels rows "on the
schematic" because the configuration still lists the blocks' leaf cells (tsc_gm, tsc_buf,
tsc_dump) with their schematics. Every multi-finger kit device, in the cells and in the merged
extractions, is written finger-true (one instance of the finger's width with m = mult = N). The
noise bench takes the drawn blocks as their schematics, because it groups the noise by schematic
instance. The model rows compare the real-number model, with block parameters measured at the same
corner, against the transistor biquad. The ladder's own first and third integrators are
schematics, and every other block of it is drawn. The corners are tt (27 °C, 1.8 V), ss_cold (ss,
0 °C, 1.62 V, high R and C) and ff_hot (ff, 70 °C, 1.98 V, low R and C), with supply and
temperature crossings for the drift row and ten mismatch samples at tt. The logic and flow benches
run once, and signoff lists their figures at tt. The rows after the stretch rows are the project's
own, in the order that starts the longest benches first.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency after trim at 27 C and 1.8 V, error from 1.000 kHz (transistors) | at least -1, at most 1 | 0.492 | % | tt | -0.4058 | 0.492 | met on the schematic | drawn macro extracted |
| Centre frequency after trim, error from 1.000 kHz, on 10 mismatch samples at typical (transistors) | at least -1, at most 1 | 0.4617 | % | tt sample 1 | -0.4322 | 0.4617 | met on the schematic | drawn macro extracted |
| Centre frequency change from its trimmed value over supply and temperature, code held (transistors) | at least -5, at most 5 | -1.5784 | % | ss_cold temp=70 vdd=1.62 | -1.5784 | 1.0128 | met on the schematic | drawn macro extracted |
| Q after trim, centre over -3 dB bandwidth (transistors) | at least 1.8, at most 2.2 | 1.976 |  | ss_cold | 1.976 | 1.9879 | met on the schematic | drawn macro extracted |
| Centre gain after trim (transistors) | at least -1, at most 1 | -0.191 | dB | ss_cold | -0.191 | -0.0868 | met on the schematic | drawn macro extracted |
| Centre gain after trim on 10 mismatch samples at typical (transistors) | at least -1, at most 1 | -0.2436 | dB | tt sample 8 | -0.2436 | -0.0007 | met on the schematic | drawn macro extracted |
| THD of a 20 mV-peak tone at the centre, after trim, in dBc (transistors) | at most -40 | -56.977 | dB | ff_hot | -62.791 | -56.977 | met on the schematic | drawn macro extracted |
| Supply current in operation, averaged over clock periods (transistors) | at most 12 | 7.5275 | uA | tt | 7.5275 | 7.5275 | met | drawn macro extracted |
| Integrator charge per phase 1, extracted first integrator against its schematic (extracted) | at least -3, at most 3 | -0.67577 | % | ff_hot | -0.67577 | -0.36061 | met on the schematic | merged extraction of tsc_int1 against its schematic |
| Whole biquad at its default code: gain at 1 kHz over the larger of the gains at 250 Hz and 4 kHz (transistors, typical) | at least 6 | 17.454 | dB | tt | 17.454 | 17.454 | met | drawn macro extracted |
| Whole biquad at its default code: gain at 1 kHz over the larger of the gains at 250 Hz and 4 kHz (transistors) | at least 6 | 13.713 | dB | ss_cold | 13.713 | 17.454 | met | drawn macro extracted |
| Phase margin of the unity-feedback buffer with its real loads, hold switch open and closed (transistors) | at least 60 | 65.055 | deg | ff_hot | 65.055 | 66.363 | met on the schematic | tsc_int1, tsc_int2 and tsc_sh extracted |
| Real-number model against the transistors on centre frequency, same corner and code (model) | at least -2, at most 2 | -1.4864 | % | ff_hot | -1.4864 | -1.1475 | met on the schematic | model against drawn macro extracted |
| Self-checking bench of the phase generator around the real-number model: failed checks (model) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Reset test of the phase generator in Icarus: outputs still unknown after reset (logic) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Phase generator through the kit's stock OpenROAD flow: violations after detailed routing (layout) | at most 0 | 0 |  | tt | 0 | 0 | met | layout of the logic |
| Worst setup and hold slack of the routed phase generator at the slow corner, 5% derate (layout) | at least 0 | 0.3637 | ns | tt | 0.3637 | 0.3637 | met | layout of the logic |
| Worst setup and hold slack of the routed phase generator at the fast corner, 5% derate (layout) | at least 0 | 0.1279 | ns | tt | 0.1279 | 0.1279 | met | layout of the logic |
| In-band output noise, estimated from .noise of the blocks and the sampled-data noise transfer; no transient noise run | at most 200 | 135.2 | uV | ff_hot | 110 | 135.2 | met on the schematic (stretch) | schematic, every block |
| Centre frequency at the default code, before trim, error from 1.000 kHz (transistors) | at least -15, at most 15 | 19.251 | % | ff_hot | -15.349 | 19.251 | missed on the schematic (stretch) | drawn macro extracted |
| Phase 1 that tsc_phase_gen gives the ladder at 6 and 10 master cycles, largest error from the cycles times 250 ns (transistors and RTL) | at most 1 | 0.0012 | ns | tt | 0.0012 | 0.0012 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted, RTL |
| Fourth-order ladder with its phases from tsc_phase_gen in d_cosim at 8 master cycles: gain at its centre, untrimmed (transistors and RTL) | at least -2, at most 3 | 0.3032 | dB | tt | 0.3032 | 0.3032 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted, RTL |
| Fourth-order ladder with its phases from tsc_phase_gen in d_cosim: centre at 10 over 6 master cycles of phase 1, against the ideal ladder scaled by the same tau (transistors and RTL) | at least -3, at most 3 | 2.9028 | % | tt | 2.9028 | 2.9028 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted, RTL |
| Fourth-order ladder at the default code 15 and a 2 us phase 1: gain at its centre over the larger of the gains at a quarter and at four times the centre (transistors) | at least 30 | 35.671 | dB | ss_cold | 35.671 | 37.905 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted |
| Fourth-order ladder at the default code 15 and a 2 us phase 1: gain at its centre, untrimmed (transistors) | at least -2, at most 3 | 1.9531 | dB | ff_hot | -0.7865 | 1.9531 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted |
| Fourth-order ladder: centre at a 2.5 us over a 1.5 us phase 1, against the ideal ladder scaled by the same tau (transistors) | at least -3, at most 3 | 0.658 | % | ss_cold | -0.6195 | 0.658 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted |
| Fourth-order ladder at phase-1 widths of 1.5, 2 and 2.5 us: largest deviation of the fitted response from the ideal ladder centred on the same frequency, from half to twice the centre; a leak of 0.002 a period with a buffer gain of 0.995 gives -0.6 dB, one finger off in a tank about 1 dB (transistors) | at least -0.75, at most 0.75 | -0.6214 | dB | ss_cold | -0.6214 | -0.2645 | met on the schematic | the ladder's int1 and int3 schematic, every other block extracted |
| imaster at code 31 over code 0; the corners need up to 1.78 to reach 1 kHz (extracted tsc_dac) | at least 1.78 | 1.9524 |  | ff_hot | 1.9524 | 1.9525 | met | extracted tsc_dac and tsc_bias |
| imaster rises with every code step (extracted tsc_dac) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted tsc_dac and tsc_bias |
| Worst DNL of the trim DAC, each step of ln imaster against the ratio law's step with an end-point fit, which keeps fc after trim within half a step plus its budget (extracted tsc_dac) | at most 0.33 | 8.3091e-05 | LSB | ff_hot | 5.911e-05 | 8.3091e-05 | met | extracted tsc_dac and tsc_bias |
| Largest step of imaster between adjacent codes, over the lower code; the ratio law gives 2.22% at both ends (extracted tsc_dac) | at most 2.3 | 2.2194 | % | ff_hot | 2.2193 | 2.2194 | met | extracted tsc_dac and tsc_bias |
| gm of a 4-finger tsc_gm over four times one finger; the cells are finger-true, so the ratio holds at every corner (schematic) | at least 0.998, at most 1.002 | 1 |  | tt | 1 | 1 | met on the schematic | schematic (tsc_gm) |
| Least on-conductance of the transmission gates over vcm +/- 150 mV, so 400 nA drops under 40 mV (schematic) | at least 10 | 16.925 | uS | ss_cold | 16.925 | 179.99 | met | schematic (switches) |
| Share of an integrator's state lost a period through its open switches, a twentieth of the leak budget (schematic) | at most 0.0001 | 1.5643e-06 |  | ff_hot | 1.5074e-08 | 1.5643e-06 | met | schematic (switches) |
| 1 kHz component taken by a 2 pF next stage that samples out in phase 2 and is reset in phase 1, against the held sample (transistors) | at least -0.1, at most 0.1 | -0.013115 | dB | ss_cold | -0.013115 | -0.0066985 | met | drawn macro extracted |
| rms fc error of the production trim reading over 1000 synthesized readings, each 640 alternating 10 mV steps averaged, with noise drawn at the noise bench's ff_hot levels at each injection point and carried to the output by the per-period model (synthesized record) | at most 0.1 | 0.0877 | % | tt | 0.0877 | 0.0877 | met | synthesized record, no circuit |
| fc at code 0 under 1 kHz at 27 C and 1.8 V, more than twice the 0.76% sigma of the untrimmed centre over ten samples at ff_hot with the drawn core (make corner-mismatch-drawn) (transistors) | at least 2.2 | 3.2317 | % | ff_hot | 3.2317 | 30.735 | met on the schematic | drawn macro extracted |
| fc at code 31 over 1 kHz at 27 C and 1.8 V, more than twice the 0.76% sigma of the untrimmed centre over ten samples at ff_hot with the drawn core (make corner-mismatch-drawn) (transistors) | at least 2.2 | 3.9474 | % | ss_cold | 3.9474 | 47.486 | met on the schematic | drawn macro extracted |
| Lowest vcm over every trim code, where the input pairs keep their tails (extracted tsc_dac, schematic tsc_bias) | at least 0.9 | 0.92684 | V | ff_hot temp=70 vdd=1.62 | 0.92684 | 0.98051 | met | extracted tsc_dac and tsc_bias |
| Highest vcm over every trim code, where the mirror-side input device keeps its drain voltage (extracted tsc_dac, schematic tsc_bias) | at most 1 | 0.98051 | V | ss_cold temp=0 vdd=1.98 | 0.92684 | 0.98051 | met | extracted tsc_dac and tsc_bias |
| Time constant of the summing node, a quarter of phase 1; the lag moves the held output's numerator only (extracted tsc_sum and tsc_sh) | at most 0.5 | 0.42909 | us | ss_cold | 0.3782 | 0.42909 | met | extracted tsc_sum, tsc_sh and tsc_bias |
| fc step between the two codes that bracket 1 kHz at 27 C and 1.8 V, so half a step stays within 0.75% (transistors) | at most 1.5 | 1.4375 | % | ff_hot | 1.283 | 1.4375 | met on the schematic | drawn macro extracted |
| fc step between the two codes that bracket 1 kHz, on 10 mismatch samples at typical (transistors) | at most 1.5 | 1.415 | % | tt sample 10 | 1.2975 | 1.415 | met on the schematic | drawn macro extracted |
| Supply current at the trimmed code and the corner's supply and temperature, averaged over six clock periods (transistors) | at most 12 | 8.6197 | uA | ss_cold | 6.9131 | 8.6197 | met on the schematic | drawn macro extracted |
| Supply current at code 31, 70 C and 1.98 V, where every tail carries its largest current (transistors) | at most 12 | 11.678 | uA | ff_hot temp=70 vdd=1.98 | 11.664 | 11.678 | met | drawn macro extracted |
| Real-number model against the transistors on Q, same corner and code (model) | at least -2, at most 2 | -1.1208 | % | ff_hot | -1.1208 | -0.3914 | met on the schematic | model against drawn macro extracted |
| Real-number model against the transistors on the centre gain, same corner and code (model) | at least -0.5, at most 0.5 | -0.0873 | dB | ff_hot | -0.0873 | 0.0544 | met on the schematic | model against drawn macro extracted |
| k21 over k11 of the model, from the integrator block benches, 6 fingers over 4 within 3% (extracted tsc_int1 and tsc_int2) | at least 1.455, at most 1.545 | 1.5042 |  | ff_hot | 1.4975 | 1.5042 | met on the schematic | block benches, tsc_int1 and tsc_int2 extracted |

![Trimmed response at the three corners](doc/response.png)

The plot is drawn by tools/plot_response.py (`make datasheet`) from the held step records that the
trim bench left at each corner in the same run, and shows the H(z) fitted after trim against the
reference. The datasheet (doc/datasheet.md) carries the same rows with their conditions, the code
found at each corner and sample, the output offsets, and the other curves, all from this run.

In that run trim found code 15 at tt, 28 at ss_cold and 2 at ff_hot, and the fc step between the
two codes that bracket 1 kHz was 1.28% to 1.44% at the corners and 1.30% to 1.42% on the ten
samples, so half a step stays under 0.75%. The range bench reads fc at code 0 3.23% under 1 kHz at
ff_hot (967.7 Hz) and fc at code 31 3.95% over it at ss_cold (1039.5 Hz), against at least 2.2%. The
untrimmed sigma of the centre was 0.57% at ss_cold and 0.83% at ff_hot over ten samples each with
five blocks drawn (`make corner-mismatch-drawn`, commit 5220279, below), so both margins are more
than twice it. The supply current is 7.53 µA at tt and code 15, 8.62 µA at ss_cold's trimmed code
28 at 0 °C and 1.62 V, and 11.68 µA at code 31 at ff_hot, 70 °C and 1.98 V, the largest the macro
draws. The model reads the centre 1.1% to 1.5% under the transistors at every corner, against ±2%
(doc/notes/model-fc-agreement.md). The untrimmed spread, a stretch row, is missed at both end
corners (doc/notes/untrimmed-spread.md).

Drawing tsc_bias, tsc_clk and the macro's routes moved few figures: against the run with five
blocks drawn and the top level's estimated wire loads (commit 5220279), fc after trim rose by 0.07%
to 0.09% at the corners, the code-0 margin at ff_hot from 3.32% to 3.23%, the supply current at
code 31 from 11.67 to 11.68 µA, and the summing node's time constant from 0.430 to 0.429 µs. The
clock buffers did need a change: into the drawn clock routes the complement trailed its phase by
1.84 ns at ss_cold against a 1 ns row, and the routes and the buffers' last pfet were reworked
(doc/notes/clock-route-skew.md). The ladder, whose bias, DAC and clock are now drawn, reads its
d_cosim tuning row at 2.90% against ±3% (2.72% before), where the pulse-source ladder reads 0.66%:
the d_cosim record is 50 periods against 88, and its fit at 6 cycles reads the centre about 2% under
the pulse-source run's. Its shape against the ideal ladder reads -0.62 dB at ss_cold against ±0.75 dB.

### Drawn blocks

Each drawn block has a configuration of its own (signoff/tsc_int1.toml, tsc_int2, tsc_sum, tsc_sh,
tsc_dac, tsc_bias and tsc_clk) that includes the locked limits of the drawn blocks (kind analog, tt,
ss_cold and ff_hot) and judges the finger-by-finger extraction, and signoff/tsc_biquad.toml judges
the drawn macro on the same limits. In the CI run named above every one ended SIGNOFF PASS: no DRC
error in the kit's KLayout deck or in Magic's full rules, an LVS match against the finger-true
schematic, and its own rows met at every corner. Area and wiring capacitance are signoff's lvs and
pex figures.

| Cell | Area (µm²) | Wiring (fF) | LVS | Rows, worst corner (limit) | Layout fault |
|---|---|---|---|---|---|
| tsc_int1 | 40,003 | 1,430 | 50 devices, 12 ports | charge per phase 1 against the schematic -0.69% at ff_hot (±3%) | finger_pattern_typo, caught by LVS |
| tsc_int2 | 33,391 | 1,050 | 37 devices, 11 ports | charge per phase 1 against the schematic -0.57% at ff_hot (±3%) | |
| tsc_sum | 10,727 | 880 | 39 devices, 7 ports | gains to the sum node -0.72% at ss_cold (±1.2%), time constant 0.41 µs at ss_cold (0.5 µs) | |
| tsc_sh | 20,268 | 1,042 | 19 devices, 7 ports | held error -0.81% at ss_cold (±1%), next stage's pull 0.023% at ff_hot (±0.14%), sample lag 0.20 µs and output time constant 0.21 µs at ss_cold (0.25 µs) | |
| tsc_dac | 77,478 | 6,227 | 42 devices, 10 ports | largest step 2.219% at ff_hot (2.3%), monotonic at every corner | dac_unit_in_group3, caught by LVS |
| tsc_bias | 11,429 | 1,226 | 14 devices, 6 ports | vcm 0.927 to 0.981 V with imaster at codes 0 and 31 over supply and temperature (0.9 to 1.0 V); tail current per µA of imaster 43.98 nA at code 0, ff_hot (44.5 at most) and 44.19 nA at code 31, ss_cold (43.5 at least) | |
| tsc_clk | 925 | 72 | 16 devices, 8 ports | into the switches of the drawn blocks and the macro's extracted clock routes: slowest edge 2.49 ns (20 ns), skew of a phase against its complement 0.58 ns (1 ns), non-overlap 995.5 ns (25 ns at least), all at ss_cold | |
| tsc_biquad | 297,010 | 13,814 | 217 devices, 13 ports | supply current at code 31 on the merged extraction 11.68 µA at ff_hot (12 µA); LEF size, pins and cover checked | iref_open, caught by LVS |

The held-error row of tsc_sh keeps 0.2% of margin at ss_cold. Without mismatch the DAC's largest
step is the ratio law's 2.22% at every corner. 30 mismatch samples at tt (`signoff sim
signoff/tsc_dac.toml dac --corner tt --samples 30`, commit 5220279, not a row) read 2.221% to 2.351%
on the extraction, and 2 of them exceed 2.3%, as 7 of 30 do on the schematic, so that is the units'
own mismatch. The fc step between the two codes that bracket 1 kHz, which sets the trim, stayed
under 1.5% on the ten samples of the CI run.

![tsc_int1 as drawn](doc/tsc_int1_layout.png) ![tsc_int2 as drawn](doc/tsc_int2_layout.png) ![tsc_sum as drawn](doc/tsc_sum_layout.png)

![tsc_sh as drawn](doc/tsc_sh_layout.png) ![tsc_dac as drawn](doc/tsc_dac_layout.png) ![tsc_bias as drawn](doc/tsc_bias_layout.png) ![tsc_clk as drawn](doc/tsc_clk_layout.png)

## Use

`make` sets up the Python environment and runs the whole biquad at the typical corner: the function
bench prints the tone gains and the selectivity at the default code, and the trim bench prints fc,
Q and the centre gain after trim.

`make test` runs what CI runs: the layout of the seven blocks and the macro, their extractions and
the macro's LEF, the pytest cases, then `signoff run` whole on every configuration in signoff/ (each
drawn block, the macro tsc_biquad, and godtsc last), then the list of what is still open
(signoff/pending).

Other targets run single benches or records outside CI:

| Target | What it does |
|---|---|
| `make logic`, `make flow` | the phase generator's testbenches, and its stock OpenROAD flow |
| `make ladder` | the ladder at tt with tsc_phase_gen in d_cosim, and doc/ladder_response.png |
| `make model-records` | the model's THD, spectrum and trim records (doc/model_thd.md, doc/model_spectrum.md, doc/model_trim.md) from the last signoff run's parameter files |
| `make lef` | the macro's LEF abstract, written by Magic from the drawn top (build/lef/tsc_biquad.lef) |
| `make datasheet RUN="..."` | the datasheet's tables and curves from the last whole signoff run, and the pin table from the LEF |
| `make corner-mismatch`, `make thd-sweep`, `make crossings` | the transistor sweeps recorded in doc/ |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
the sky130A PDK under `$PDK_ROOT` and Python 3 with the packages of requirements.txt. signoff
judges every row of the specification at the tt, ss_cold and ff_hot corners and on ten mismatch
samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

## Design

| Pin | Direction | Function |
|---|---|---|
| in | input | signal, through the 10 kΩ source, referred to vcm |
| out | output | held sample, valid in phase 2, driving a 2 pF next stage |
| vcm | output | common-mode level for the signal source (about 0.95 V). It is high impedance (a diode stack on about 120 nA) and drives gate inputs only, so a source that draws DC current from vcm needs a buffer. |
| iref | input | 1 µA PTAT reference current, sunk by the macro |
| phi1, phi2 | input | non-overlapping clock, 25 kHz, phase 1 high for 2 µs |
| trim4 .. trim0 | input | static trim code, default 15 (01111) |
| vdd, vss | supply | 1.62 V to 1.98 V |

| Cell | Contents |
|---|---|
| tsc_gm | transconductor finger: low-threshold NMOS pair in moderate inversion (gm/ID ≈ 10, 22 nA a side), PMOS mirror load, NMOS tail; `fingers` fingers at one current density |
| tsc_buf | five-transistor OTA in unity feedback, 44 nA of tail a finger |
| tsc_dump | dump load: a short low-threshold pair, diode-connected on the dump side, on the tsc_gm tail unit; `fingers` fingers |
| tsc_int1 | gm_a (4 fingers) and gm_b (5) into one steering node, the dump load (9), Cint, the hold buffer, switch and Chold |
| tsc_int2 | gm_c (6), the dump load (6), Cint, the hold buffer, switch and Chold |
| tsc_sum | two two-finger transconductors into a six-finger diode-connected load |
| tsc_sh | track buffer, phase-1 switch, 1 pF hold capacitor and an output buffer that drives `out` for the whole period |
| tsc_dac | ratio DAC: a fixed 32-unit NMOS diode that takes iref and gives icm and, through a PMOS copy, the ratio input; 78 fixed units on the output, 78 on the input diode and binary groups of 1 to 16 units steered between them by the trim bits and their complements |
| tsc_bias | PMOS master diode and vbn copy (2/16 fingers, 55 and 13), the vbn diode as a stack of two halves of ten tail units, vcm from an NMOS diode stack beside a PMOS diode, fed 1:2 from icm |
| tsc_clk | inverters that make p1, p1b, p2 and p2b |
| tsc_biquad | the top level |

Every bias is mirrored from iref. No block is self-biased, so the macro has no start-up circuit.

The circuit departs from the first plan in the following places:

- The tsc_gm pair is nfet_01v8_lvt. Regular-threshold pairs starve their tail at ss, 0 °C and 1.62 V
  when both inputs sit 150 mV below vcm. Each side is a self-cascode stack, a short wide device over
  a 0.42/64 composite, which gives gm/ID ≈ 10 at 22 nA and gm/gds of about 700.
- The dump loads are not tsc_gm fingers. A tsc_gm finger puts about 0.23 pF of gate on U, which
  coupled the dump node's phase-2 offset into U and acted as an extra damping of 0.006 a period.
  Each integrator now holds its dump node with tsc_dump, a short low-threshold pair on the tsc_gm
  tail unit, with the same finger counts (9 and 6).
- tsc_sh has a second unity-feedback buffer after its 1 pF hold capacitor, so `out` is driven for
  the whole period. A next stage that samples `out` in phase 2 then takes the held value, where a
  bare hold capacitor would lose 3.5 dB to charge sharing (14 dB if the next stage is reset).
  tsc_sh draws 2.1 µA in place of the planned 1.0 µA.
- vcm comes from an NMOS diode stack in parallel with a PMOS diode, whose temperature drifts cancel,
  because a single stack spread 0.11 to 0.16 V over the corners. Its current is icm, a share of iref
  taken ahead of the trim, so vcm does not move with the code (0.93 to 0.98 V everywhere).
- The DAC is a ratio DAC, imaster = iref · (78 + code)/(78 + 31 − code). Each binary group sits on
  the output when its bit is 1 and joins the input diode when it is 0, so the relative step is
  nearly the same at every code (2.22% of the current, about 1.4% of fc) and the span is 1.95. A
  linear DAC's step is largest at code 0, where the fast corner trims, and half of it took 0.98% of
  the 1%. Each unit is one 4/20 finger under a low-threshold cascode finger, because the kit's wide
  nfet_01v8 carries 3% more current for 0.3 V more drain. The plan's 77 and 79 fixed units left the
  slow end 1.93% short of the 2.2% margin on the finger-true cells, so both groups are 78
  (doc/notes/ratio-dac-centre.md). The master mirror and the vbn diode have four times their first
  area.
- The summing stage is twice the planned size, two fingers on each input into a six-finger load.
  Drawn, its node carries about 120 fF of wiring, mostly the field poly of the long gates, and the
  planned 1:1:3 stage left its time constant at 0.53 µs at ss_cold, over a quarter of phase 1
  (doc/notes/summing-node-drawn.md). The stage draws 0.44 µA.
- Cint of tsc_int1 is 9.62 pF of MIM, against 9.85 pF in tsc_int2, because u1 also carries the
  summing stage's inputs. Both integrating nodes then hold 10.0 pF as drawn, so k21/k11 stays 6/4.
- Every multi-finger kit device is written finger-true, as one instance of the finger's width with
  m = mult = N and one finger's junctions. The kit scales a corner's threshold shift, and for
  nfet_01v8 the mismatch too, by the instance width, so a device written as one instance of the
  total width reads the corners closer together than its drawn fingers do
  (doc/notes/finger-true-netlists.md, `make fingers`).

### Layout

All seven blocks are drawn: tsc_int1, tsc_int2, tsc_sum, tsc_sh, tsc_dac, tsc_bias and tsc_clk. Each is one short gdstk
script in layout/ on the shapes of layout/common.py (the kit's layer table, a multi-finger device
strip with its contacts, dummies, tap bars, via stacks and MIM units). A script places its devices
at hand-chosen coordinates and takes every terminal on a straight met1 stub to a channel of vertical
met2 buses. `make layout` writes build/gds/CELL.gds for each block, and no GDS is committed. Every
kit device is drawn as fingers of the width its schematic gives one finger, and every port is
labelled on met2 in the block's top cell.

| Block | Matching |
|---|---|
| tsc_int1 | gm_a (4 fingers) and gm_b (5) in one common-centroid row (B A B A B A B A B), each finger's two pair sides interleaved, the nine tails in a row of their own under the same pattern; dump, hold-buffer and mirror rows closed by dummies; Cint as a 2 × 2 block of MIM units with u1 on the top plates, the switches beside the u1 bus and away from the clock lines |
| tsc_int2 | gm_c's six fingers with their pair sides side by side (AB BA AB, then BA AB BA), the tails under the same pattern; dump and hold-buffer rows closed by dummies; Cint 2 × 2 with its top plates meeting at the block's centre, level with the lowest u2 gate; the clock buses at the far side of the channel from u2 |
| tsc_sum | the inputs and the load in the mirrored pattern l u l v l l v l u l, so all three share one centroid, each finger's pair sides interleaved and the tails under the same pattern; the mirrors in one nwell |
| tsc_sh | each buffer's pair in 12-finger rows in the order A B B A, closed by dummies; the sample switch beside its 1 pF unit in a band between the two buffers, with p1 and p1b at the far side of the channel, so no clock wire crosses the hold bus |
| tsc_dac | the 229 units (a 4/20 nfet_01v8 under its 4/1 low-threshold cascode, on one gate bar) in a 7 × 33 array inside a ring of dummy units; the one-unit group at the centre cell and every other group in point-symmetric pairs spread along a serpentine, so that each group's centroid is the array's centre (the script asserts it); column buses on met2 joined by met3 straps; the PMOS pair of 16 and 64 fingers interleaved in an nwell of its own |
| tsc_bias | the master diode's 55 fingers and the vbn copy's 13 in fourteen rows of five slots about a tap bar, the copy placed so that both centroids fall on the array's middle (both counts are odd, so no point-symmetric pattern can; doc/notes/bias-mirror-centroid.md, the script asserts it); the two halves of the vbn diode stack alternating in pairs in four rows, with one centroid; the decoupling capacitors as six square MIM units in one column beside the rows |
| tsc_clk | the sixteen inverter strips in one stack, every pfet in one nwell with phase 1's nfets under it and phase 2's over it; in the channel a quiet bus runs between the two inner nodes that swing against each other (doc/notes/clock-complement-skew.md) |

layout/tsc_biquad.py places the seven blocks from their GDS in two rows and joins their pins with
straight met3 and met4 routes at coordinates taken from the blocks' own labels and bus ends, with no
router. tsc_int1 is mirrored, so its channel faces the summing stage's and u1 and v1 cross over on
met3 links of about 30 µm at the height of their buses. The clock routes run in a channel between the
rows and leave each block on a drop of their own in the gap beside it, 2 µm from the next, in the
order p1, p2, p1b, p2b, so that no phase runs beside its complement (doc/notes/clock-route-skew.md).
The hold nodes v1 and v2, vcm and vbn run in a channel over the top row, so no clock runs beside an
integrating or hold node. The u1 link crosses tsc_int1's clock buses and the clock drops beside it
at right angles, which adds 0.6 fF between u1 and the four phases in all (the macro's extraction
against the blocks' own): a charge of the same size every period, which the filter's zero at DC
removes. The script keeps a list of the met3 and met4 it draws, net by net, and stops wherever a
new shape would come within 0.3 µm of another net's route or of a block's own met3 or met4
(doc/notes/top-route-short.md). The supply rings (vdd outside, vss inside, met3 along the top and
bottom and met4 up the sides) sit over an n-tap in its own well and a p-tap, and a vdd and a vss
rail cross the middle channel. Every pin is labelled on metal in the top cell at the macro's edge,
and the DAC's inputs fan out to a 2 µm pitch on the south edge. `make lef` reads the GDS into Magic,
makes each label a port with its direction and use, and writes the abstract with `lef write -hide`,
so all other metal is under obstructions.

The notes in doc/notes/ give the cause and the fix of each design failure met on the way.

## Trim

Trim is taken at 27 °C and 1.8 V. A 10 mV step is applied, the held output is sampled once a period
in phase 2, and a second-order difference equation with a free numerator is fitted to 64 samples
(the output offset comes from the samples before the step). The fit starts from least squares on
the equation error and is refined on the output error, so noise on the samples does not bias it.
fc, Q and the centre gain are read from the fitted H(z). The code search is a secant on ln fc
against the log of the DAC's ratio, (78 + code)/(78 + 31 − code), from the default code 15,
clamped to 0 to 31, and stops when two adjacent codes bracket 1 kHz, keeping the nearer. A code
that ends more than 1% off is reported as it is. The package is godtsc/ (fit, trim, spectrum and
spice modules).

On silicon each code's reading averages 640 steps of a 10 mV square wave that changes level once
every 72 periods, 1.84 s a code (godtsc/trim.py, read_code). The step is the largest whose fc stays
within 0.05% of a 5 mV step's at ss_cold and code 31, where the pairs compress most
(doc/trim_step.md, `make trim-step`). The number of steps is set by the circuit's own noise: the
fit_noise bench draws every source of the noise bench's ff_hot estimate at its own injection point,
carries it to the output through the per-period model, and reads fc within 0.1% rms over 1000
seeded readings (a synthesized record, no circuit). The transistor benches take one step a code,
because ngspice's devices make no noise in a transient.

## Verification

Every bench feeds the macro as the specification describes it. The signal comes through 10 kΩ,
referred to vcm. iref is 1 µA·T/300.15 K with 100 MΩ beside it. phi1 and phi2 run at 25 kHz with
20 ns edges through 1 kΩ, with phase 1 high from 0 to 2 µs and phase 2 from 3 to 39 µs. The trim
pins are driven through 10 kΩ, and `out` carries 2 pF. Each transient starts from an operating
point, and the integrating and hold nodes start at the vcm of that operating point. The held output
is read once a period, 30 µs into it. Every ngspice run uses one thread and `.option seed`, and
mismatch samples keep their draw between the runs of a trim search because only parameters change.
benches/sources.sp holds these sources, and benches/fixture.sp adds the signal source, the next stage and the macro.

| Bench | Kind | What it measures |
|---|---|---|
| function | deck | three 10 mV tones at 250 Hz, 1 kHz and 4 kHz together at code 15, 100 periods to settle, 200 held samples |
| current | deck | supply current averaged over five periods, at code 15 and at code 31 (also the row of signoff/tsc_biquad.toml) |
| stability | deck | loop gain of every buffer with its real loads, switch open and closed, and of both dump loops opened inside tsc_dump |
| range | command | fc at codes 0 and 31 at 27 °C and 1.8 V |
| noise | command | .noise of the blocks, folded as sampled data and carried to the output, 500 Hz to 2 kHz (an estimate; the drawn blocks taken as their schematics) |
| trim | command | trim search at 27 °C and 1.8 V, then a step fit with the code held at the run's supply and temperature; also the fc step between the two codes about 1 kHz and the supply current at the trimmed code |
| thd | command | trim search, then a 20 mV tone at 1 kHz, 100 periods before 250 held samples |
| charge | command | step per phase 1 and leak a period of tsc_int1 (and, in its own configuration, of tsc_int2), drawn against schematic |
| dac, switch | deck | DAC span, largest step, DNL against the ratio law, monotonicity and vcm over every code; switch on-conductance over vcm ± 150 mV and off-leakage |
| sampled_load | deck | a 2 pF next stage that samples `out` in phase 2 and is reset in phase 1 |
| fit_noise | command | the production trim reading on 1000 synthesized trains of 640 steps, with noise drawn at the noise bench's ff_hot levels through the per-period model; no circuit, so no corner |
| sum | deck | summing-stage gains and time constant |
| model | command | block benches at the run's corner, the real-number model with their parameters, and the transistor biquad on the same step at code 15 |
| ladder | command | the fourth-order ladder at phase-1 widths of 6, 8 and 10 master cycles from pulse sources, fitted from a seeded random drive |
| ladder_cosim, ladder_cosim_default | command | the same with the phases from tsc_phase_gen in d_cosim (Icarus), at tt, at 6 and 10 cycles and at 8 |
| logic | command | the phase generator's self-checking testbench around the model (Verilator) and its reset test (Icarus); no corner |
| flow | command | the phase generator through the stock OpenROAD flow, timed at the slow and fast libraries; no corner |
| gm_dc | deck | a finger's gm, gm/gds and headroom, and the gm of 4 fingers over four times one (row finger_scaling) |
| sh | deck | the sample-and-hold alone: the lag of the sample behind a phase-1 ramp, the held error on a settled sum, the held output under a 2 pF next stage and the output buffer's time constant (rows in signoff/tsc_sh.toml) |
| clk | deck | tsc_clk alone into the switches of tsc_int1, tsc_int2 and tsc_sh (their schematics, biased as in the biquad) and the macro's extracted clock routes, couplings between the phases included: non-overlap, edge times and the skew of each phase against its complement (rows in signoff/tsc_clk.toml) |
| bias_block | deck | tsc_bias alone with imaster at the currents of codes 0 and 31: vcm over supply and temperature, and a tsc_gm finger's tail current per µA of imaster (rows in signoff/tsc_bias.toml) |
| bias, int2, model_mismatch | deck | block figures while designing, at the crossings and for the model's mismatch draws (no row uses them, so signoff does not run them) |

`make test` first runs the pytest cases of godtsc. They check the fit on sequences synthesized from
the reference H(z), with and without the output lag and with 150 µV rms of seeded white noise, the
code search on plants with the ratio DAC's law near both ends, in the middle and on one that cannot
reach 1 kHz, the production trim reading (averaging, turned-over records, refused records), the THD
reading, the finger merge, the finger bench's judging, and the errors raised for a truncated record
and for a missing or garbled simulation output or supply-current line. One case runs the whole
biquad in ngspice for ten periods. Further cases check the model's parameter files, the logic and
flow reports, the ladder's fit and the pin table read from a LEF. signoff then plants ten faults in copies
of the project, each a slip that a designer could make:

| Fault | Slip | Caught by |
|---|---|---|
| swapped_denominator, flipped_a1, halved_clock | the trim fit's coefficients swapped, a1's sign flipped, the clock halved | the pytest cases |
| k21_inputs_swapped | the k21 transconductor's inputs swapped in tsc_int2, in its schematic and its layout | the row function_typical |
| gm_c_five_fingers | gm_c in tsc_int2 written and drawn with five fingers where six are meant | the row model_k21_ratio |
| ladder_shunt_fingers | the ladder's shunt-tank feedback drawn with six fingers where five are meant | the row ladder_shape |
| nonoverlap_short | the phase generator's non-overlap count one cycle short | the row logic_bench |
| finger_pattern_typo (signoff/tsc_int1.toml) | the transconductor row's finger pattern mistyped in layout/tsc_int1.py, so gm_a gets five fingers and gm_b four | LVS of tsc_int1 |
| dac_unit_in_group3 (signoff/tsc_dac.toml) | one unit of the DAC's 16 group wired to the 8 group's mid node and drain bus in layout/tsc_dac.py | LVS of tsc_dac |
| iref_open (signoff/tsc_biquad.toml) | iref left off the list of the DAC's inputs that fan out to the macro's south edge in layout/tsc_biquad.py, so the reference has no route and no pin | LVS of tsc_biquad |

Both faults of tsc_int2 are slips made alike in the schematic and the layout, so the drawn cell still
matches and only the rows see them; their build step re-extracts tsc_int2 and the macro in the copy.

The gm_c fault moves the model. In the run named under Results, the model bench of the patched
copy read k21 at 0.2206 against 0.2647 (−16.7%) at tt, k21/k11 at 1.248 to 1.254 over the three
corners against 1.498 to 1.504, and the model's fc at code 15 at 906.8 Hz against 991.2 Hz (−8.5%)
at tt. The transistors moved with it (919.4 Hz against 1004.9 Hz), so the agreement row still holds,
and the row on k21/k11 catches it. In the same patched runs the transistors' Q at code 15 read
1.670 at tt, 1.575 at ss_cold and 1.797 at ff_hot, so the locked Q row (1.8 to 2.2) would catch the
slip at every corner as well. The fault run judges only the row that it names.

The whole-biquad benches take the drawn macro, and the block benches each drawn block, from
tools/merge_fingers.py (`make extracted`), which
merges each set of parallel fingers of signoff's extraction into one finger-true instance (the
finger's width, m = mult = N, one finger's share of the junctions on each terminal), as the
schematic writes them, and drops the shorted dummies. Every wiring capacitor is kept, and signoff
checks that each merged netlist matches its schematic. The merge reads SPICE scale suffixes, because
Magic writes the DAC's vss and vdd junction perimeters in kilo-microns (doc/notes/dac-merged-extraction.md).
Simulated finger by finger, the extracted tsc_int1 alone cost about 1.2 s of processor time a period
at tt against 0.60 s for the schematic (CI run of commit 812a460), and the DAC alone has 834
extracted transistors, so the merge is what keeps the whole biquad affordable. `make period-time`
(tools/period_time.py) measures t_p, the processor time of one whole-biquad period at tt, from the
rusage of one 73-period step run at code 15. With tsc_int1 alone drawn (commit 154f02f) it took
28.4 s, t_p = 0.389 s; with all five drawn (the circuits of commit 8693e24) 31.6 s, t_p = 0.433 s,
11% more, for the wiring capacitors and the twice-sized summing stage. Both runs were made one after
the other on an otherwise idle machine. On the drawn macro's extraction (commit 79e3149, run on an
idle machine right after its CI run) the step took 25.2 s, t_p = 0.345 s. That is less than the run
with five blocks drawn, although the macro adds tsc_bias, tsc_clk and every route, so it reads the
machine's speed as much as the netlist: the same benches have read up to 30% apart between runs
here. The merged netlist used to write each set as one device of
the total width, which the kit's corners read about 0.6% closer together than the fingers (2.51%
and 2.61% range margins against 1.92% and 2.08% finger by finger, commit 812a460). The finger-true
form reads the same corner shift as the drawn fingers, and the finger bench (`make fingers`,
doc/notes/finger-true-netlists.md) holds it within 0.2% of separate fingers in current and within
15% in mismatch sigma. The charge row in this configuration compares the merged tsc_int1 with its
schematic, and each drawn block's own configuration judges its finger-by-finger extraction.

The CI run named under Results (`.ci/run` in a clean clone with an empty HOME, which installs its
packages, builds the seven blocks and the macro, extracts them, writes the LEF, runs pytest, the nine
signoff configurations and their ten faults) took 30.6 minutes of wall time and 123.2 minutes of
processor time on 8 cores, against the specification's 30-minute aim and the project's budget of
150 processor-minutes. godtsc's spec rows took 1,120 s and its faults 462 s, and the setup, the
layouts, pytest and the eight block and macro configurations the other 4 minutes. The first
clean-clone run of the drawn macro (commit 05a65d9, whose model bench still looked for the
schematic top level's wire loads and failed) took 31.6 minutes and 117.7 processor-minutes, and a
run of commit 73dcd0c, which changes only documents, ended SIGNOFF PASS on all nine with the same
figures to the last digit and took 33.9 minutes and 133.3 processor-minutes, so the machine's speed
moved by about 8% between those runs. The longest single bench, the ladder with tsc_phase_gen in
d_cosim at 6 and 10 cycles (about 11 processor-minutes at tt, two runs one after
the other), sets the wall time of the spec rows: signoff starts the benches in the order of their
first rows, locked rows first, so the ladder's d_cosim rows lead the project's rows. With five
blocks drawn the same work took 128.3 to 151.4 processor-minutes (commits 5220279 and 718c235, the
machine's speed moving by up to 30% between them). Drawing the macro added three configurations and
a larger netlist; what paid for them is the step record of the trim, range and thd benches, which
now holds 40 held samples after the step instead of 64. Over the 92 step records of the run of
commit 718c235, 40 samples read fc within 0.013% of 64, Q within 0.003 and the centre gain within
0.007 dB, and the 25 trim runs (three corners, four supply and temperature crossings at each, and
ten samples), the largest share of processor time, are a third shorter. On a 2-core machine 123 to
133 processor-minutes need at least 62 to 67 minutes of wall time, inside CI's 120-minute limit.

Outside CI, `make crossings` ran the shortest bench of tsc_gm, tsc_buf, tsc_dump, tsc_int1, tsc_int2
and tsc_dac at the four crossings of the ranges on the schematic (commit 58bbb9c, with the
finger-true cells and the ratio DAC; doc/crossings.md has every figure). tsc_gm is judged against the
span of its figures at the three corners, the loops against 60°, the integrators against a leak
under 0.002 a period and the DAC against its rows.

| Block (bench) | ss, 0 °C, 1.98 V, high R and C | ff, 70 °C, 1.62 V, low R and C | ss, 0 °C, 1.62 V, low R and C | ff, 70 °C, 1.98 V, high R and C |
|---|---|---|---|---|
| tsc_gm (gm_dc) | gm 0.2208 µS, 0.23% over the corners' span, and headroom 0.19% outside (missed) | gm 0.2129 µS, 0.17% under the span (missed) | met | met |
| tsc_buf (stability) | least margin 76.7° (met) | 74.9° (met) | 75.3° (met) | 76.6° (met) |
| tsc_dump (stability) | least margin 66.1° (met) | 65.3° (met) | 66.4° (met) | 65.1° (met) |
| tsc_int1 (charge, schematic part) | step 1.506 mV, leak 0.00065 (met) | 2.084 mV, 0.00072 (met) | 1.888 mV, 0.00082 (met) | 1.662 mV, 0.00062 (met) |
| tsc_int2 (int2) | step 2.256 mV, leak 0.00042 (met) | 3.119 mV, 0.00050 (met) | 2.826 mV, 0.00059 (met) | 2.488 mV, 0.00045 (met) |
| tsc_dac (dac) | step 2.219%, vcm 0.981 V (met) | 2.219%, 0.927 V (met) | 2.219%, 0.980 V (met) | 2.219%, 0.927 V (met) |

The gm_dc misses are the supply moving a finger's gm by about ±0.2% through the drain voltages at
a fixed process and temperature. No row uses these figures and the integrator steps stay inside the
corners' span, so the block was not changed. The gm ratio of four fingers, which missed at ss, 0 °C
and 1.98 V while the cells wrote total width, now reads 1 at every crossing.

The trim on mismatch samples at the end corners (`make corner-mismatch-drawn`, commit 5220279, ten
samples at each end corner with the five drawn blocks extracted, doc/corner_mismatch.md) reads:

| Corner | Codes | fc after trim | Q | Centre gain | Bracketing step | sigma of fc at code 15 | Samples met |
|---|---|---|---|---|---|---|---|
| ss_cold | 27 to 29 | -0.40% to +0.60% | 1.931 to 2.006 | -0.30 to +0.09 dB | 1.223% to 1.298% | 0.57% | 10 of 10 |
| ff_hot | 2 to 3 | -0.57% to +0.62% | 1.946 to 2.013 | -0.20 to +0.17 dB | 1.418% to 1.472% | 0.83% | 10 of 10 |

All 20 samples trim within 1% with Q, the centre gain and the bracketing step in their limits
(worst +0.616% at ff_hot). With tsc_int1 alone drawn (commit ef932f8) the same record read a worst of
-0.654% and sigmas of 0.53% and 0.76%. The same record with every block as its schematic (`make
corner-mismatch`) was not run on the ratio DAC; doc/corner_mismatch.md keeps the runs on the linear
DAC.

`make thd-sweep` (doc/thd_sweep.md, commit 09615b4, schematic) sweeps a tone at 1 kHz from 20 to
90 mV peak at ss_cold and code 31. It reads -64.6 dBc at 20 mV, -42.7 dBc at 70 mV and -39.8 dBc at
80 mV, so the input range at -40 dBc is 79 mV peak at the worst corner and code.

## Real-number model

model/tsc_biquad.sv steps the per-period equations once a clock period. At the falling edge of
phase 1 it adds k11·(x − V1) − k12·V2 to U1 and k21·V1 to U2, each with the third-order term of
the pairs and its integrator's leak, and takes the held output c·(U1 + V1) less its lag. At the
end of phase 2 the hold buffers copy U onto V with their gain and offset. Each coefficient is
gm·τ/Cint, where τ is the measured phase-1 width and gm follows the DAC's imaster at the code
through the finger's gm against imaster. Verilator runs it with a small SystemVerilog top
(model/tb_step.sv) that reads one input a period and writes one held output a period.

The model bench (benches/model.py) takes its parameters from block benches at the run's corner,
through the run's own header and netlist, so the drawn tsc_int1 enters with its extraction. It
measures imaster and one finger's gm and third-order term at every code, each integrator's step
per phase 1 and leak with its own clock buffer, Cint with the parasitics on U, the hold buffers'
gain and offset, and the summing stage's gains and lag (godtsc/model.py). It then runs the model
and the transistor biquad on the same 10 mV step at the default code 15, fits both as the trim does, and
prints the model's fc, Q and centre gain against the transistors'. It also prints k21/k11 from
the block benches, which the row model_k21_ratio holds at 6/4 within 3%.

Records too long for CI run on the model, from the parameter files that the model bench wrote
(`make model-records`): THD against amplitude from 5 to 90 mV peak, a spectrum of 2^14 periods,
and the trim search over 300 seeded mismatch draws of the block parameters at each corner, whose
sigmas come from 30 mismatch samples of the model_mismatch deck. The model's only nonlinearity is
the third-order term of the pairs, so it reads less distortion than the transistors do and its THD
record is no stand-in for the transistor THD sweep.

## Phase generator

rtl/tsc_phase_gen.sv makes phi1 and phi2 from a 4 MHz master clock. A counter divides by 160 into
the 25 kHz period. Phase 1 is high for the first `width` cycles (0 selects the default of 8, 2 µs),
and phase 2 opens 4 cycles after phase 1 closes and closes 4 cycles before the next period. Both
phases come straight from flops. A new width is taken at the period boundary only, so a change
never makes a runt. Reset is asynchronous and holds both phases low, and the counter starts two
edges after its release, parked so that the first period opens with phase 1.

The logic bench (benches/logic.py) runs two testbenches. The self-checking one, in Verilator, runs
the generator through about 300 periods with width changes written at eight points of a period and
a reset in the middle, and checks every period's width, both non-overlaps, the phase-2 length and the
period. It drives the real-number model with the generated phases and checks that the model's
centre at 6, 10 and 12 cycles follows the 8-cycle fit scaled by τ within 0.5%, and that the default
lands within 10% of 1 kHz. It prints the count of failed checks. The reset test, in Icarus, starts
with every flop unknown, checks that the outputs are unknown, applies reset and counts unknown
outputs over 970 samples.

The flow bench (benches/flow.py) takes the generator through the kit's stock OpenROAD flow for
sky130hd (flow/config.mk) with the slow and fast Liberty corners, a 5% derate in the SDC and the
timing repair after the clock tree that `signoff help closing` describes. It then times the routed
block with its extracted parasitics at the ss and ff libraries at −40 °C and 100 °C (the kit's
libraries that bound 0 to 70 °C) and reports the worst setup or hold slack of each side. No library
of the kit reaches 1.98 V, so the fast side rests on ff at 1.95 V. The flow's own `make lvs` fails
as installed and is not run.

## Fourth-order ladder

cells/tsc_ladder4.spice is a fourth-order TSC bandpass built from the project's cells: tsc_gm
fingers, tsc_dump loads, the steering and hold switches, MIM capacitors, tsc_buf, tsc_sum and
tsc_sh, with the macro's own DAC, bias and clock buffers. It is a leapfrog of a doubly terminated
LC ladder (M. A. Tan and R. Schaumann, "A Reduction in the Number of Active Components used in
Transconductance Grounded Capacitor Filters", section 2), built from the integrators and synthesis
of M. A. Tan, "Biquadratic Transconductance Switched-Capacitor Filters" (sections II and III).

The prototype is a second-order Butterworth lowpass with equal terminations (Rs = RL = 1,
C1 = L2 = √2), transformed to a bandpass 400 Hz wide about 1 kHz. This gives a shunt tank at the
source and a series tank at the load, and the four states are the shunt node, the shunt inductor
current, the series branch current and the series capacitor voltage. Per period, with k = 0.044055
a finger at τ = 2 µs:

    U1 += k·[3 (x − V1) − 5 V2 − 1 V3]     tsc_ladder_int1
    U2 += k·6 V1                           tsc_int2
    U3 += k·[3 (V1 − V3) − 5 V4]           tsc_ladder_int3
    U4 += k·6 V3                           tsc_int2
    out = (U3 + V3)/3                      tsc_sum, tsc_sh

Every TSC integrator is 1/(z − 1), so each resonator loop carries a full period more delay than
an LDI loop, and mapping the elements one by one put the peak at 1190 Hz. The pole polynomial was
therefore matched to the bilinear transform of the Butterworth bandpass, with equal damping at both
ends, and rounded to whole fingers:

| Coefficient | From the prototype | Matched, in fingers | Used |
|---|---|---|---|
| k11 = k33 and the input | terminations | 2.988 | 3 (+0.4%) |
| k12·k21 | shunt tank | 30.78 | 5 × 6 = 30 (−2.5%) |
| k34·k43 | series tank | 30.76 | 5 × 6 = 30 (−2.5%) |
| k13·k31 | coupling | 3.122 | 1 × 3 = 3 (−3.9%) |
| c | output | | 1/3 |

The target is the ideal H(z) of the rounded counts,

    H(z) = 0.0058225 (z − 1)² (z + 1) / (z⁴ − 3.73567 z³ + 5.346751 z² − 3.471101 z + 0.86341)

Its centre (the geometric mean of the −3 dB edges) is 1004.2 Hz, its band runs from 814.6 to
1238.0 Hz, and it has a 0.53 dB dip at the centre between two peaks of +1.04 dB. The centre gain
is +0.51 dB and the selectivity (the centre gain over the larger of the gains at a quarter and at
four times the centre) is 36.6 dB. The largest state swing is 1.72 times the input. The ladder
holds 29 transconductor fingers and 29 dump fingers, and it drew 8.35 µA at tt in a run of six
periods on the linear DAC (commit c310e90), which was not repeated on the ratio DAC.

The matched pole polynomial holds at one scale of k only. The terminations damp in proportion to
k and each loop's extra delay in proportion to k², so the shape follows τ and the untrimmed gm. At
1.5 times the design's k (ff_hot with a 2.5 µs phase 1) the two peaks have merged into one of
about +8.5 dB, and at 1.9 times the loops oscillate, which is a phase 1 of 12.5 master cycles at
ff_hot (per-period model). The ladder is therefore specified for phase-1 widths of 6 to 10 master
cycles at the default code 15. Letting the second and fourth integrators take the freshly held V1 and V3 (an
LDI loop) would remove the k² term, and it is not done.

The phase-1 width is the ladder's tuning. The ladder bench (benches/ladder.py) drives it with a
seeded random sequence of ±20 mV, one level a period, reads the held output once a period and
fits a fourth-order difference equation whose numerator keeps the double zero at DC
(godtsc/ladder.py). It does this at phase-1 widths of 6, 8 and 10 master cycles (1.5, 2 and 2.5 µs)
and prints the centre, the centre gain and the selectivity at the default width, the centre at
the widest over the narrowest width against the ideal ladder at the same scale of k, and the
largest deviation of each fitted response from the ideal ladder centred on the same frequency,
from half to twice the centre, which a one-finger slip in a tank moves by about 1 dB. Since each
loop carries its extra delay, the centre does not follow τ exactly (the ideal ratio is 1.73 at tt
for a τ ratio of 1.67). The rows at every corner take the phases from pulse sources with 20 ns
edges. The ladder_cosim and ladder_cosim_default benches run the same measurement at tt with the
phases made by tsc_phase_gen in ngspice's d_cosim with Icarus, from a 4 MHz master clock with 10 ns
edges, through bridges with 2 ns edges and 1 kΩ into the macro's clock buffers, at 6 and 10 master
cycles and at the default 8. They cost about 6 s of processor time a period, so they run at tt only,
and the default width is a bench of its own so that the two run side by side.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell, and the fourth-order ladder |
| benches/ | ngspice decks and command benches |
| godtsc/ | trim search, fit, spectrum and the model's block benches |
| rtl/ | the phase generator |
| model/ | the real-number model and its step testbench |
| flow/ | the phase generator's configuration of the stock OpenROAD flow |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for the planted faults |
| tools/ | the gm/ID sweep, the layout merge, the LEF's pin table, the datasheet's tables and plots, the model records and the transistor sweeps |
| layout/ | one gdstk script a drawn block, the macro's placement script (tsc_biquad.py) and the Magic script that writes its LEF, and the shapes the blocks share (common.py) |
| signoff/ | the sign-off configurations (the whole biquad, each drawn block and the drawn macro), the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |
