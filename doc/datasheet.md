# godtsc datasheet

godtsc is a second-order bandpass filter for the carrier channel of an AC-excited bridge sensor, a
transconductor switched-capacitor (TSC) hard macro on sky130A. It is centred at 1 kHz with a Q of 2
and unity centre gain, runs from a 25 kHz two-phase clock with a 2 µs phase 1, and draws 7.5 µA at the typical corner.
A 5-bit trim word, found once in production at 27 °C and 1.8 V, holds the centre within 1% over
process, and the bias follows a PTAT reference so the centre then stays within 2% over supply and
temperature. The filter realizes

    H(z) = 0.05853 (z² − 1) / (z² − 1.82378 z + 0.88293)

at the 25 kHz clock. Every coefficient is a ratio of transconductor fingers times τ/C, where τ is the
phase-1 width and C the 10 pF integrating capacitor, so the centre scales with τ and with the trim
current. Q and the centre gain follow τ·gm/C as well, because the integrator loop carries a full
period of delay, so the specified shape holds at the 2 µs phase 1 with the trimmed code.

## The macro

godtsc is one hard macro, tsc_biquad, 561.0 µm × 529.4 µm (0.297 mm²) on sky130A, with its GDS
from layout/tsc_biquad.py and its LEF abstract written from the GDS by Magic. The bias and the trim
DAC sit in the bottom row, and the clock buffers, the two integrators, the summing stage and the
output sample-and-hold in the top row. The four phases run in a channel between the rows, and the
integrators' hold nodes, vcm and vbn in a channel over the top row, so no clock runs beside an
integrating or hold node. A vdd ring on an n-tap and a vss ring on a p-tap run round the macro.
Every pin is on the macro's edge. The metal of the macro goes up to met4, and the LEF puts every
layer up to met4 under obstructions except the pins.

![tsc_biquad as drawn](tsc_biquad_layout.png)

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

The electrical characteristics below are simulated on the drawn macro's extraction, with every
route between the blocks.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | signal, referred to vcm, from a source of up to 10 kΩ |
| out | output | held sample, valid from the end of phase 1 to the next phase 1, for a next stage of up to 2 pF |
| vcm | output | common-mode level for the signal source, 0.93 to 0.98 V. It is high impedance (a diode stack on about 120 nA) and drives gate inputs only, so a source that draws DC current from vcm needs a buffer. |
| iref | input | 1 µA PTAT reference current, sunk by the macro |
| phi1, phi2 | input | non-overlapping clock, 25 kHz, phase 1 high for 2 µs, phase 2 from 3 to 39 µs |
| trim4 .. trim0 | input | static trim code, default 15 (01111) |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | °C |
| iref (PTAT, at 27 °C) | | 1.0 | | µA |
| Clock | | 25 | | kHz |
| Phase-1 width | | 2.0 | | µs |
| Clock edges (rise and fall) | | 20 | | ns |
| Signal source resistance | | 10 | | kΩ |
| Load on out | | 2 | | pF |
| Input amplitude at 1 kHz for THD under -40 dBc (ss_cold, code 31) | | | 79 | mV peak |

Every figure below holds with a 2 µs phase 1. Another width moves the centre in proportion, and Q
and the centre gain with it.

## Electrical characteristics

Figures come from `signoff run signoff/godtsc.toml` at the tt (27 °C, 1.8 V), ss_cold (ss, 0 °C,
1.62 V, high R and C) and ff_hot (ff, 70 °C, 1.98 V, low R and C) corners, with supply and
temperature crossings for the drift row and ten mismatch samples at tt. "Drawn macro extracted"
means the whole biquad on transistors as the drawn tsc_biquad, extracted by signoff (capacitance
only) with its parallel fingers merged into the finger-true form, so the routes between the blocks
count. The block benches take each drawn block's own extraction. Min and max are taken over every
corner and sample of the row, and typ is the tt figure.

<!-- electrical table: typed out by tools/datasheet.py -->
From the clean-clone CI run of commit 79e3149.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Centre frequency after trim, error from 1 kHz | 27 °C, 1.8 V, code from the trim search | -0.4058 | 0.492 | 0.492 | % | transistors, drawn macro extracted |
| Centre frequency after trim, error from 1 kHz | tt, 10 mismatch samples | -0.4322 |  | 0.4617 | % | transistors, drawn macro extracted |
| Centre frequency drift from its trimmed value | code held, 0 to 70 °C, 1.62 to 1.98 V | -1.578 |  | 1.013 | % | transistors, drawn macro extracted |
| Centre frequency before trim, error from 1 kHz | code 15, 27 °C, 1.8 V | -15.35 | 0.492 | 19.25 | % | transistors, drawn macro extracted |
| Q | after trim | 1.976 | 1.987 | 1.988 |  | transistors, drawn macro extracted |
| Centre gain | after trim | -0.191 | -0.1034 | -0.0868 | dB | transistors, drawn macro extracted |
| Centre gain | after trim, tt, 10 mismatch samples | -0.2436 |  | -0.0007 | dB | transistors, drawn macro extracted |
| THD | 20 mV peak at 1 kHz, after trim | -62.79 | -59.22 | -56.98 | dB | transistors, drawn macro extracted |
| Supply current | tt, code 15, clock running | 7.528 | 7.528 | 7.528 | uA | transistors, drawn macro extracted |
| Supply current | trimmed code, at the corner's supply and temperature | 6.913 | 7.527 | 8.62 | uA | transistors, drawn macro extracted |
| Supply current | code 31, 70 °C, 1.98 V | 11.66 |  | 11.68 | uA | transistors, drawn macro extracted |
| Selectivity, gain at 1 kHz over the larger at 250 Hz and 4 kHz | code 15, three 10 mV tones | 13.71 | 17.45 | 17.45 | dB | transistors, drawn macro extracted |
| Phase margin of the buffers and dump loops | real loads, hold switch open and closed | 65.05 | 65.76 | 66.36 | deg | transistors, tsc_int1, tsc_int2 and tsc_sh extracted |
| Output noise, 500 Hz to 2 kHz | .noise estimate, code 15 | 110 | 120.8 | 135.2 | uV | transistors, schematic (estimate) |
| Integrator charge per phase 1, extracted against schematic | every corner | -0.6758 | -0.4431 | -0.3606 | % | merged extraction of tsc_int1 against its schematic |
| vcm, lowest over every code | 0 to 70 °C, 1.62 to 1.98 V | 0.9268 |  | 0.9805 | V | transistors, tsc_dac and tsc_bias extracted |
| vcm, highest over every code | 0 to 70 °C, 1.62 to 1.98 V | 0.9268 |  | 0.9805 | V | transistors, tsc_dac and tsc_bias extracted |
| imaster at code 31 over code 0 | every corner | 1.952 | 1.952 | 1.952 |  | transistors, tsc_dac and tsc_bias extracted |
| Trim DAC DNL | every corner | 5.911e-05 | 6.745e-05 | 8.309e-05 | LSB | transistors, tsc_dac and tsc_bias extracted |
| Largest step of imaster between adjacent codes | every corner | 2.219 | 2.219 | 2.219 | % | transistors, tsc_dac and tsc_bias extracted |
| fc step between the two codes about 1 kHz | 27 °C, 1.8 V | 1.283 | 1.339 | 1.438 | % | transistors, drawn macro extracted |
| fc step between the two codes about 1 kHz | tt, 10 mismatch samples | 1.298 |  | 1.415 | % | transistors, drawn macro extracted |
| fc at code 0 under 1 kHz | 27 °C, 1.8 V | 3.232 | 18.13 | 30.73 | % | transistors, drawn macro extracted |
| fc at code 31 over 1 kHz | 27 °C, 1.8 V | 3.947 | 23.89 | 47.49 | % | transistors, drawn macro extracted |
| Loss into a sampling 2 pF next stage | 1 kHz | -0.01311 | -0.01021 | -0.006698 | dB | transistors, drawn macro extracted |
| Model against transistors, centre frequency | code 15 | -1.486 | -1.365 | -1.147 | % | model against transistors, drawn macro extracted |
| Model against transistors, Q | code 15 | -1.121 | -0.6388 | -0.3914 | % | model against transistors, drawn macro extracted |
| Model against transistors, centre gain | code 15 | -0.0873 | -0.0042 | 0.0544 | dB | model against transistors, drawn macro extracted |
<!-- end of electrical table -->

## Trim

The centre frequency before trim spreads from about -15% to +20% over the process corners, mostly
from the MIM capacitance (±11.5%) and the pair's gm. Trim is taken once at 27 °C and 1.8 V:

1. Apply the default code 15 and, at the input, a 10 mV square wave that changes level in phase 2
   once every 72 periods, rising first.
2. Sample `out` once a period in phase 2. Each edge gives a record of 8 samples before it and 64
   after it, and one reading takes 640 records, which is 1.84 s a code at the 25 kHz clock.
3. Turn each falling record over, average the 640 records, and fit y[n] + a1·y[n−1] + a0·y[n−2] =
   b2·x[n] + b1·x[n−1] + b0·x[n−2] to the average by output error, with the offset and the initial
   state free. Read fc from the fitted H(z).
4. Move the code by a secant on ln fc against the log of the DAC's ratio, (78 + code)/(78 + 31 − code),
   clamped to 0 to 31, and stop once two adjacent codes bracket 1 kHz. Keep the nearer one.

Steps 1 to 3 are read_code in godtsc/trim.py. A reading is refused when a record is missing, is not
finite, or carries less than a quarter or more than 1.75 times the averaged response, which is what a
lost or reversed step gives.

The step is kept small because the input pairs compress, and a compressed step reads fc low. At
ss_cold and code 31, where the pairs have the least headroom, a 10 mV step reads fc 0.0067% under a
5 mV step, a 20 mV step 0.065% under and a 40 mV step 0.36% under, against at most 0.05%. These
are one transient run a step at 27 °C and 1.8 V with the extracted tsc_int1 (doc/trim_step.md,
`make trim-step` on commit 84d1d04).

The number of steps is set by the circuit's own noise. At ff_hot, the noisiest corner, the noise
bench estimates 149.9 µV in 500 Hz to 2 kHz (`signoff sim signoff/godtsc.toml noise --corner ff_hot`
on commit fcb94bb, schematic). Most of it is white, 372 µV rms a sample from the summing stage, the
output buffer and the output hold's kT/C. The rest comes from the transconductors and the hold
buffers, enters the integrating and hold nodes and is shaped by the filter. The fit_noise bench
draws both parts at these levels with fixed seeds, carries them to the output through the per-period
model and reads 1000 synthesized trains with read_code. A 640-step reading then errs by 0.088% rms
and 0.29% at worst (fit_noise bench on the per-period model, no circuit, `signoff sim
signoff/godtsc.toml fit_noise`). Each part is drawn white at its in-band level, so flicker noise
below 500 Hz is not in these figures.

The search is godtsc/trim.py, and it needs two to four readings. The DAC sets imaster = iref ·
(78 + code)/(78 + 31 − code), whose relative step is 2.22% of the current at every code, so one code
moves fc by 1.3% to 1.45% and half a step stays under 0.75%. A reading of 1.84 s a code and a search
of up to four codes take under 8 s a part.

The trim bench runs this search at every corner and mismatch sample of the sign-off run, with one
step a code and no averaging. ngspice's devices make no noise in a transient, so a single record reads
what 640 would. The first two figures are at 27 °C and 1.8 V, and the last is at the corner's own
supply and temperature (0 °C and 1.62 V at ss_cold, 70 °C and 1.98 V at ff_hot) with the code held.

<!-- trim table: typed out by tools/datasheet.py -->
From the clean-clone CI run of commit 79e3149.

| Corner | Code found | fc at code 15 (Hz) | fc error after trim (%) | fc with the code held at the corner (Hz) |
|---|---|---|---|---|
| tt | 15 | 1004.9 | +0.49 | 1004.9 |
| ss_cold | 28 | 846.5 | +0.03 | 1003.1 |
| ff_hot | 2 | 1192.5 | -0.41 | 999.3 |
| tt sample 1 | 15 | 1004.6 | +0.46 | 1004.6 |
| tt sample 2 | 15 | 995.7 | -0.43 | 995.7 |
| tt sample 3 | 14 | 1013.6 | +0.02 | 1000.2 |
| tt sample 4 | 14 | 1011.3 | -0.22 | 997.8 |
| tt sample 5 | 15 | 999.8 | -0.02 | 999.8 |
| tt sample 6 | 15 | 1002.9 | +0.29 | 1002.9 |
| tt sample 7 | 14 | 1009.1 | -0.41 | 995.9 |
| tt sample 8 | 14 | 1010.4 | -0.29 | 997.1 |
| tt sample 9 | 15 | 1003.8 | +0.38 | 1003.8 |
| tt sample 10 | 15 | 1000.0 | -0.00 | 1000.0 |
<!-- end of trim table -->

## Input range, offsets and noise

At ss_cold and code 31, where the input pairs have the least headroom, THD at 1 kHz reaches
-40 dBc at 79 mV peak on the transistors (the THD sweep record, `make thd-sweep`). At the other corners
the range is wider.

The output offset is not trimmed. It is the settled offset that the step fit finds in the held
output, less vcm, at the default code 15, 27 °C and 1.8 V.

<!-- offset table: typed out by tools/datasheet.py -->
From the clean-clone CI run of commit 79e3149.

| Where | Output offset (mV) |
|---|---|
| tt | -0.03 |
| ss_cold | -0.35 |
| ff_hot | +0.29 |
| tt, 10 mismatch samples | mean -0.38, sigma 2.18, from -3.61 to +2.92 |
<!-- end of offset table -->

The in-band output noise from 500 Hz to 2 kHz is an estimate from .noise of the blocks, folded as
sampled data by the sampling of each transconductor over τ and of the summing stage by the output
hold, since ngspice has no periodic noise analysis.

## Curves

Every curve is drawn by a committed script (`make datasheet` and `make model-records`) from the
sign-off run named in the tables above, and each says whether it comes from the transistors or the
model.

![Trimmed response at the three corners](response.png)

The trimmed response at tt, ss_cold and ff_hot, from the H(z) fitted to the trim bench's held
step record at the code found (transistors, drawn macro extracted), against the reference H(z).

![fc against code](fc_code.png)

fc against the trim code. The points are the step fits that the trim and range benches made on the
transistors at 27 °C and 1.8 V, and the lines are the real-number model with the block parameters
that the model bench measured at the corner's own supply and temperature, stepped through every
code.

![THD against amplitude, model](thd_model.png)

THD of a 1 kHz tone against its amplitude from 5 to 90 mV peak, from the model after a trim on the
model at each corner. The model's only nonlinearity is the third-order term of the input pairs, so
it reads less distortion than the transistors. On the transistors the THD sweep at ss_cold and
code 31 reads -64.1 dBc at 20 mV and reaches -40 dBc at 79 mV peak.

![Ladder response at three widths](ladder_response.png)

The fourth-order ladder at tt with its phases from tsc_phase_gen, at phase-1 widths of 6, 8 and 10
master cycles, from the H(z) fitted to each held record (transistors: the ladder's own integrators
as schematics, tsc_int2, tsc_sum, tsc_sh and tsc_dac extracted), against the ideal ladder.

## Layout

The macro (above) is placed from seven drawn blocks. Each block and the macro are signed off alone
(DRC in KLayout and Magic, LVS, and rows of their own on the extraction at tt, ss_cold and ff_hot).
Area and wiring capacitance are signoff's figures from the clean-clone CI run of commit 05a65d9.
The wiring is Magic's extracted capacitance, finger by finger, beside the devices.

| Cell | Area | Wiring | Rows on the extracted cell (worst corner) |
|---|---|---|---|
| tsc_int1 | 40,003 µm² | 1,430 fF | charge per phase 1 against the schematic -0.69% (±3%) |
| tsc_int2 | 33,391 µm² | 1,050 fF | charge per phase 1 against the schematic -0.57% (±3%) |
| tsc_sum | 10,727 µm² | 880 fF | gains -0.72% (±1.2%), time constant 0.41 µs (0.5 µs at most) |
| tsc_sh | 20,268 µm² | 1,042 fF | held error -0.81% (±1%), next-stage pull 0.023% (±0.14%), sample lag 0.20 µs and output time constant 0.21 µs (0.25 µs at most) |
| tsc_dac | 77,478 µm² | 6,227 fF | largest step 2.219% (2.3% at most), monotonic |
| tsc_bias | 11,429 µm² | 1,226 fF | vcm 0.927 to 0.981 V at codes 0 and 31 over supply and temperature (0.9 to 1.0 V), tail current per µA of imaster within 43.5 to 44.5 nA at the trim's ends |
| tsc_clk | 925 µm² | 72 fF | edge 2.49 ns (20 ns at most), skew 0.58 ns (1 ns at most), non-overlap 995.5 ns (25 ns at least), into the drawn loads and routes |
| tsc_biquad | 297,010 µm² | 13,814 fF | supply current at code 31 11.68 µA (12 µA at most); LEF size, pins and cover |

![tsc_int1 as drawn](tsc_int1_layout.png) ![tsc_int2 as drawn](tsc_int2_layout.png) ![tsc_sum as drawn](tsc_sum_layout.png)

![tsc_sh as drawn](tsc_sh_layout.png) ![tsc_dac as drawn](tsc_dac_layout.png) ![tsc_bias as drawn](tsc_bias_layout.png) ![tsc_clk as drawn](tsc_clk_layout.png)

The seven blocks as drawn, each at its own scale.

## Phase generator

tsc_phase_gen is a small synthesized block that makes phi1 and phi2 from a 4 MHz master clock. A
period is 160 master cycles (25 kHz). Phase 1 opens at the start of each period and stays high for
`width` cycles, phase 2 opens 4 cycles after phase 1 closes and closes 4 cycles before the next
period, so the two phases never overlap by less than 1 µs. A width of 0 selects the default of 8
cycles (2 µs). A new width is taken only at a period boundary, so a change never makes a short
phase, and the filter's centre follows τ from the next period on.

| Pin | Direction | Function |
|---|---|---|
| clk | input | master clock, 4 MHz |
| rst_n | input | active-low reset, holds phi1 and phi2 low; the first period after release opens with phase 1 |
| width[4:0] | input | phase-1 width in master cycles, 1 to 31, 0 for the default 8; from the clk domain |
| phi1, phi2 | output | two-phase clock for the macro's phi1 and phi2 pins |

The biquad is specified at the default width of 8 cycles. At 6 and at 10 cycles its Q and centre
gain fail the specification's limits, so the width is no tuning of the biquad. It is the ladder's
tuning.

<!-- logic table: typed out by tools/datasheet.py -->
From the clean-clone CI run of commit 79e3149.

| Parameter | Value | Unit | Source |
|---|---|---|---|
| Failed checks of the self-checking bench around the model | 0 |  | model and RTL, Verilator |
| Outputs still unknown after reset | 0 |  | RTL, Icarus |
| Violations after detailed routing | 0 |  | layout of the stock flow |
| Worst setup and hold slack, slow corner, 5% derate | 0.3637 | ns | layout of the stock flow |
| Worst setup and hold slack, fast corner, 5% derate | 0.1279 | ns | layout of the stock flow |
<!-- end of logic table -->

## Fourth-order ladder

tsc_ladder4 is a fourth-order bandpass built from the same cells, a leapfrog of a doubly
terminated second-order Butterworth LC ladder transformed to a 400 Hz band about 1 kHz. Its target
H(z) has its centre at 1004 Hz, a band from 815 to 1238 Hz, a 0.53 dB dip at the centre between
two peaks of +1.04 dB, and a selectivity of 36.6 dB. It has the same pins as godtsc and drew
8.35 µA at tt on the linear DAC (commit c310e90, not repeated on the ratio DAC). Its phase-1 width tunes it, and its centre moves slightly faster than τ because
each resonator loop carries a full period of delay (1.73 times the centre for 1.67 times τ at tt).

The ladder is specified for phase-1 widths of 6 to 10 master cycles (1.5 to 2.5 µs) at the default code 15.
Its shape follows the product of τ and gm, so at the fast corner with 10 cycles the two peaks merge
into one of about +8 dB, and from about 12.5 cycles at the fast corner its loops oscillate. The
input that keeps every state within ±150 mV of vcm is about 87 mV peak at the design's k, 66 mV at
ff_hot with 8 cycles and 36 mV at ff_hot with 10 cycles (per-period model, not a transistor run).

<!-- ladder table: typed out by tools/datasheet.py -->
From the clean-clone CI run of commit 79e3149.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Selectivity, centre gain over the larger at a quarter and four times the centre | 2 µs phase 1, code 15 | 35.67 | 36.72 | 37.91 | dB | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Gain at the centre | 2 µs phase 1, code 15 | -0.7865 | 0.4723 | 1.953 | dB | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Centre at 2.5 µs over 1.5 µs, error against the ideal ladder | pulse-source phases | -0.6195 | 0.3102 | 0.658 | % | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Largest deviation from the ideal ladder, half to twice the centre | 1.5, 2 and 2.5 µs phase 1 | -0.6214 | -0.5611 | -0.2645 | dB | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Gain at the centre | phases from tsc_phase_gen in d_cosim, 2 µs, tt | 0.3032 | 0.3032 | 0.3032 | dB | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Centre at 2.5 µs over 1.5 µs, error against the ideal ladder | phases from tsc_phase_gen in d_cosim, tt | 2.903 | 2.903 | 2.903 | % | transistors, the ladder's int1 and int3 schematic, every other block extracted |
| Phase-1 width from tsc_phase_gen, error from the master cycles | 6 and 10 cycles, tt | 0.0012 | 0.0012 | 0.0012 | ns | transistors, the ladder's int1 and int3 schematic, every other block extracted |
<!-- end of ladder table -->

## Not verified

- Noise is an estimate from .noise of the blocks, folded as sampled data, since ngspice has no
  periodic noise analysis and its devices are silent in transient. No transient noise run was made.
- The macro is drawn and simulated as extracted with capacitance only, no wire resistance. The
  ladder's own integrators (int1 and int3) are schematics.
- The noise estimate takes the drawn blocks as their schematics, because it groups the noise by
  schematic instance, so their wiring is left out of it.
- Mismatch was run on ten samples at tt in the sign-off run and on ten samples at each end corner
  outside it. The model's trim over 300 draws uses sigmas measured at tt, which are smaller at the
  end corners than the transistor samples showed.
- The THD of the model reads less distortion than the transistors, so the input range rests on the
  transistor THD sweep at ss_cold and code 31, not on the model.
- The untrimmed centre spreads up to +20% at ff_hot, against the 15% of the stretch target.
- The phase generator's timing rests on the kit's ff library at 1.95 V, since no library of the kit
  reaches 1.98 V, and its slack uses one nominal extraction at every corner.
- The ladder runs at the default code 15 without a trim of its own, and its rows at the end corners come from
  pulse-source phases. Its run with tsc_phase_gen in the loop is at tt only.
- Power-supply rejection, clock feedthrough into the held output, and start-up from a slow supply
  ramp were not simulated.
