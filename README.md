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
| tsc_int1 | gm_a (4 fingers) and gm_b (5) into one steering node, the dump load (9), Cint, the hold buffer, switch and Chold |
| tsc_int2 | gm_c (6), the dump load (6), Cint, the hold buffer, switch and Chold |
| tsc_sum | two one-finger transconductors into a three-finger diode-connected load |
| tsc_sh | track buffer, phase-1 switch, 1 pF hold capacitor and an output buffer that drives `out` for the whole period |
| tsc_dac | 51-unit NMOS diode, 38 fixed units and binary units 1 to 16 |
| tsc_bias | PMOS master diode, the vbn diode for every tail, vcm from a diode stack |
| tsc_clk | inverters that make p1, p1b, p2 and p2b |
| tsc_biquad | the top level |

Every bias is mirrored from iref. No block is self-biased, so the macro has no start-up circuit.

## Results

RESULTS_TABLE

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

## Trim

Trim is taken at 27 °C and 1.8 V. A 10 mV step is applied, the held output is sampled once a period
in phase 2, and a second-order difference equation with a free numerator is fitted to 64 samples
(the output offset comes from the samples before the step). The fit starts from least squares on
the equation error and is refined on the output error, so noise on the samples does not bias it.
fc, Q and the centre gain are read from the fitted H(z). The code search is a secant on ln fc
against ln(38 + code), clamped to 0 to 31, and stops when two adjacent codes bracket 1 kHz. A code
that ends more than 1% off is reported as it is. The package is godtsc/ (fit, trim, spectrum and
spice modules).

## Verification

VERIFICATION

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell |
| benches/ | ngspice decks and command benches |
| godtsc/ | trim search, fit and spectrum |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for the planted faults |
| tools/ | the gm/ID sweep (`make gmid`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |
