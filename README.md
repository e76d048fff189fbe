# godtsc

godtsc is a second-order bandpass filter for the carrier channel of an AC-excited bridge sensor,
built as a transconductor switched-capacitor (TSC) hard macro on sky130A. It is centred at 1 kHz
with a Q of 2 and unity centre gain, runs from a 25 kHz two-phase clock with a 2 µs phase 1, and
draws about 6 µA. A 5-bit trim word, found by a production trim search, holds the centre within 1%.

The filter realizes

    H(z) = 0.05853 (z² − 1) / (z² − 1.82378 z + 0.88293)

During phase 1 each transconductor pours a charge gm·τ·v into a 10 pF integrating capacitor, and
during phase 2 a unity-gain buffer copies each integrator onto its 1 pF hold capacitor. Every
coefficient is a ratio of transconductor fingers times τ/C, so no amplifier is wrapped around an
integrator and the only closed loops are the unity-feedback buffers. The circuit follows M. A. Tan,
"Biquadratic Transconductance Switched-Capacitor Filters" (sections II and III), with the
integrator and summing circuits of that paper.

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

The table below is from the schematic run of commit 4ca6a73, before the bias chain, the DAC (now imaster = (34 + code)/48 * iref, with vcm fed from iref ahead of the trim) and the drawn tsc_int1 changed. No whole sign-off run of the current commit is recorded here yet. The drawn tsc_int1 (doc/tsc_int1_layout.png, 40,194 um2, 1,430 fF of wiring) passes DRC, LVS and charge_drawn (-1.41% to +0.22%) in `signoff run signoff/tsc_int1.toml`. The corner-mismatch, THD-sweep and crossing records are in doc/corner_mismatch.md, doc/thd_sweep.md and doc/crossings.md, each naming its run.

The table is signoff's spec/table.md from the whole `signoff run signoff/godtsc.toml` that `.ci/run`
made in a clean clone of commit 4ca6a73, which ended SIGNOFF OPEN. Every circuit figure is from the
schematic (transistors with junction areas and estimated wire loads); nothing is extracted or from
a model yet. The corners are tt (27 °C, 1.8 V), ss_cold (ss, 0 °C, 1.62 V, high R and C) and ff_hot
(ff, 70 °C, 1.98 V, low R and C), with supply and temperature crossings for the drift row and ten
mismatch samples at tt. The last seven rows are the project's own; the last of them is from a
synthesized record of the reference H(z), not from the circuit, and is listed at tt although no
corner bears on it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim at 27 C and 1.8 V, error from 1.000 kHz (transistors) | at least -1, at most 1 | 0.2762 | % | ss_cold | -0.0231 | 0.2762 | met on the schematic |
| Centre frequency after trim, error from 1.000 kHz, on 10 mismatch samples at typical (transistors) | at least -1, at most 1 | 0.4959 | % | tt sample 10 | -0.3586 | 0.4959 | met on the schematic |
| Centre frequency change from its trimmed value over supply and temperature, code held (transistors) | at least -5, at most 5 | -1.9067 | % | ss_cold temp=70 vdd=1.62 | -1.9067 | 1.3576 | met on the schematic |
| Q after trim, centre over -3 dB bandwidth (transistors) | at least 1.8, at most 2.2 | 2.0096 |  | ff_hot | 1.994 | 2.0096 | met on the schematic |
| Centre gain after trim (transistors) | at least -1, at most 1 | -0.19 | dB | ss_cold | -0.19 | -0.0249 | met on the schematic |
| Centre gain after trim on 10 mismatch samples at typical (transistors) | at least -1, at most 1 | -0.2479 | dB | tt sample 10 | -0.2479 | 0.1092 | met on the schematic |
| THD of a 20 mV-peak tone at the centre, after trim, in dBc (transistors) | at most -40 | -56.034 | dB | ss_cold | -60.407 | -56.034 | met on the schematic |
| Supply current in operation, averaged over clock periods (transistors) | at most 12 | 6.0914 | uA | tt | 6.0914 | 6.0914 | met on the schematic |
| Integrator charge per phase 1, extracted first integrator against its schematic (extracted) | at least -3, at most 3 |  | % |  |  |  | not measured |
| Whole biquad at its default code: gain at 1 kHz over the larger of the gains at 250 Hz and 4 kHz (transistors, typical) | at least 6 | 17.622 | dB | tt | 17.622 | 17.622 | met on the schematic |
| Whole biquad at its default code: gain at 1 kHz over the larger of the gains at 250 Hz and 4 kHz (transistors) | at least 6 | 13.759 | dB | ss_cold | 13.759 | 17.622 | met on the schematic |
| Phase margin of the unity-feedback buffer with its real loads, hold switch open and closed (transistors) | at least 60 | 74.595 | deg | ff_hot | 74.595 | 77.123 | met on the schematic |
| Real-number model against the transistors on centre frequency, same corner and code (model) | at least -2, at most 2 |  | % |  |  |  | not measured |
| In-band output noise, estimated from .noise of the blocks and the sampled-data noise transfer; no transient noise run | at most 200 |  | uV |  |  |  | not measured (stretch) |
| Centre frequency at the default code, before trim, error from 1.000 kHz (transistors) | at least -15, at most 15 | 20.627 | % | ff_hot | -15.137 | 20.627 | missed on the schematic (stretch) |
| imaster at code 31 over code 0; the corners need up to 1.78 to reach 1 kHz (schematic) | at least 1.78 | 1.8109 |  | ss_cold | 1.8109 | 1.8154 | met on the schematic |
| imaster rises with every code step (schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Worst DNL of the trim DAC, which keeps fc after trim within half a step plus its budget (schematic) | at most 0.33 | 0.080153 | LSB | ss_cold | 0.00084994 | 0.080153 | met on the schematic |
| Least on-conductance of the transmission gates over vcm +/- 150 mV, so 400 nA drops under 40 mV (schematic) | at least 10 | 16.925 | uS | ss_cold | 16.925 | 179.99 | met |
| Share of an integrator's state lost a period through its open switches, a twentieth of the leak budget (schematic) | at most 0.0001 | 1.5643e-06 |  | ff_hot | 1.5074e-08 | 1.5643e-06 | met |
| 1 kHz component taken by a 2 pF next stage that samples out in phase 2 and is reset in phase 1, against the held sample (transistors) | at least -0.1, at most 0.1 | -0.0088127 | dB | ss_cold | -0.0088127 | -0.0029354 | met on the schematic |
| rms fc error of the trim fit over 200 readings, each the average of 16 steps with 150 uV rms of white noise a sample (synthesized record) | at most 0.25 | 0.1793 | % | tt | 0.1793 | 0.1793 | met |

![Trimmed response at the three corners](doc/response.png)

The plot is generated by tools/plot_response.py (`make plot`) from the held step records that the
trim bench of the same run left at each corner. It shows the H(z) fitted to the schematic after trim
against the reference.

Trim found code 12 at tt, 30 at ss_cold and 0 at ff_hot. The fast corner therefore ends at the
bottom of the DAC's range with fc 0.25% high, so a fast part with high mismatch could run out of
range. The charge row waits for the drawn first integrator, the model row for the real-number model,
and the noise row (a stretch row) for its bench. The untrimmed spread, also a stretch row, is
missed at both extreme corners.

## Use

`make` sets up the Python environment and runs the whole biquad at the typical corner: the function
bench prints the tone gains and the selectivity at the default code, and the trim bench prints fc,
Q and the centre gain after trim.

`make test` runs what CI runs: the pytest cases of the trim code, then `signoff run
signoff/godtsc.toml` whole, then the list of what is still open (signoff/pending).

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
| vcm | output | common-mode level for the signal source (about 0.95 V) |
| iref | input | 1 µA PTAT reference current, sunk by the macro |
| phi1, phi2 | input | non-overlapping clock, 25 kHz, phase 1 high for 2 µs |
| trim4 .. trim0 | input | static trim code, default 13 (01101) |
| vdd, vss | supply | 1.62 V to 1.98 V |

| Cell | Contents |
|---|---|
| tsc_gm | transconductor finger: low-threshold NMOS pair in moderate inversion (gm/ID ≈ 10, 22 nA a side), PMOS mirror load, NMOS tail; `nf` fingers at one current density |
| tsc_buf | five-transistor OTA in unity feedback, 44 nA of tail a finger |
| tsc_dump | dump load: a short low-threshold pair, diode-connected on the dump side, on the tsc_gm tail unit; `nf` fingers |
| tsc_int1 | gm_a (4 fingers) and gm_b (5) into one steering node, the dump load (9), Cint, the hold buffer, switch and Chold |
| tsc_int2 | gm_c (6), the dump load (6), Cint, the hold buffer, switch and Chold |
| tsc_sum | two one-finger transconductors into a three-finger diode-connected load |
| tsc_sh | track buffer, phase-1 switch, 1 pF hold capacitor and an output buffer that drives `out` for the whole period |
| tsc_dac | 51-unit NMOS diode, 38 fixed units and binary units 1 to 16 |
| tsc_bias | PMOS master diode, the vbn diode for every tail, vcm from an NMOS diode stack beside a PMOS diode |
| tsc_clk | inverters that make p1, p1b, p2 and p2b |
| tsc_biquad | the top level |

Every bias is mirrored from iref. No block is self-biased, so the macro has no start-up circuit.

The circuit departs from the first plan in four places:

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
  because a single stack spread 0.11 to 0.16 V over the corners.

The notes in doc/notes/ give the cause and the fix of each design failure met on the way.

## Trim

Trim is taken at 27 °C and 1.8 V. A 10 mV step is applied, the held output is sampled once a period
in phase 2, and a second-order difference equation with a free numerator is fitted to 64 samples
(the output offset comes from the samples before the step). The fit starts from least squares on
the equation error and is refined on the output error, so noise on the samples does not bias it.
A trim reading on silicon should average 16 repeated steps: on a synthesized record of the
reference H(z) with 150 µV rms of white noise a sample (the summing stage's estimated in-band noise
spread over the Nyquist band), the fit then reads fc with an rms error of 0.18% over 200 readings,
where the equation-error fit alone on single records reads 22% high (fit_noise bench, from the
synthesized record, not the circuit; `signoff sim signoff/godtsc.toml fit_noise --corner tt`).
fc, Q and the centre gain are read from the fitted H(z). The code search is a secant on ln fc
against ln(38 + code), clamped to 0 to 31, and stops when two adjacent codes bracket 1 kHz. A code
that ends more than 1% off is reported as it is. The package is godtsc/ (fit, trim, spectrum and
spice modules).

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
| function | deck | 10 mV tones at 250 Hz, 1 kHz and 4 kHz at code 13, 100 periods to settle, 200 held samples each |
| current | deck | supply current averaged over five periods |
| stability | deck | loop gain of the four buffers with their real loads, switch open and closed |
| trim | command | trim search at 27 °C and 1.8 V, then a step fit with the code held at the run's supply and temperature |
| thd | command | trim search, then a 20 mV tone at 1 kHz, 100 periods before 250 held samples |
| charge | command | step per phase 1 and leak a period of tsc_int1, drawn against schematic |
| dac, switch | deck | DAC span, DNL and monotonicity; switch on-conductance over vcm ± 150 mV and off-leakage |
| sampled_load | deck | a 2 pF next stage that samples `out` in phase 2 and is reset in phase 1 |
| fit_noise | command | the trim fit on 200 synthesized step readings, each 16 steps averaged with 150 µV rms of white noise a sample; no circuit, so no corner |
| gm_dc, bias, sum, sh | deck | block figures while designing (no row uses them) |

`make test` first runs the pytest cases of godtsc. They check the fit on sequences synthesized from
the reference H(z), with and without the output lag and with 150 µV rms of seeded white noise, the
code search on plants on either side of 1 kHz and on one that cannot reach it, the THD reading, and
the errors raised for a truncated record and for a missing or garbled simulation output. One case
runs the whole biquad in ngspice for ten periods. signoff then plants four faults in copies of the
project: three in the trim code (swapped denominator coefficients, a flipped a1, a halved clock),
which the pytest cases must catch, and the k12 transconductor's inputs swapped, which the
function_typical row must catch. All four were caught in the run above.

A whole-biquad clock period costs t_p = 0.60 s of processor time at tt, the slope between 20-period
(13.3 s) and 40-period (25.4 s) transients of the function deck of commit 58d27c1, with a 0.25 µs
maximum step, reltol 1e-4 and one thread. In the whole CI run named under Results (`.ci/run` in a clean clone of
commit 4ca6a73 with an empty HOME, which installs its packages, runs pytest, signoff and the four
faults), signoff's spec rows took 845 s and its faults 517 s; the run took 23.3 minutes of wall
time and 99 minutes of processor time on 8 cores, within the 30-minute aim.

The charge row cannot pass yet: the bench reports the schematic's step (1.79 mV for 10 mV in at tt)
and its leak (0.00065 a period at tt, 0.00078 at ff_hot), then exits non-zero because there is no
drawn tsc_int1 to compare. The crossings of the ranges outside CI were run for tsc_dac, tsc_bias,
tsc_sum and tsc_sh, not yet for the transconductors and integrators, and signoff/pending says so.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell |
| benches/ | ngspice decks and command benches |
| godtsc/ | trim search, fit and spectrum |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for the planted faults |
| tools/ | the gm/ID sweep (`make gmid`) and the response plot (`make plot`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |
