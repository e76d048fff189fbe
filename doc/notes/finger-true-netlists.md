# Finger-true netlists

## Design

Every multi-finger transistor is now written as one kit instance of the finger's width with m = N
and mult = N, with the junctions of one finger. A 4-finger tsc_gm tail, for example, is
`w=4 l=16 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58`, where it was `w=16 nf=4` with four times
the junctions. ngspice multiplies the whole device by m, the junctions too, so the totals are
unchanged. tools/merge_fingers.py writes the merged extraction of tsc_int1 in the same form, and
fingers of another width stay devices of their own.

We need this because the kit's combined models (continuous/models_fet.spice) scale the threshold
shift of a corner, and for nfet_01v8 the mismatch draw as well, by a factor that depends on the
instance width w:

    nfet_01v8      swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
                   delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
    nfet_01v8_lvt  delvto = {swx_vth*(0.020*8/l+0.980)*(0.017*7/w+0.983)*(0.0007*56/(w*l)+0.9993)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    pfet_01v8      delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    pfet_01v8_lvt  delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+...)*(0.005*8/l+0.995)*(0.008*7/w+0.992)*(0.0006*56/(w*l)+0.9994)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

For nfet_01v8 the width term is 1.55 for a 0.42 µm finger and 1.04 for eight of them written as
one 3.36 µm instance, so the wide instance shifts a third less at a corner and draws a third less
mismatch than the fingers it stands for. With w the finger's width the term is the finger's, and
mult, which enters only the mismatch term 1/sqrt(l·w·mult), gives the sigma of N independent
fingers. Copies made with m share one draw, so mult must always be written beside m.

Inside a parameterised cell, m and mult cannot be written as {nf}, because the kit's subcircuit
reads its own nf there (doc/notes/kit-nf-shadowing.md). The cells copy nf into `.param fingers={nf}`.

## Finger bench

benches/fingers.sp writes each of three devices in four forms: (a) N separate kit instances,
(b) one instance of width N·w with nf = N, (c) one instance of width w with m = mult = N, and (c)
again inside a parameterised subcircuit as the cells write it. The devices are a DAC unit (eight
0.42/16 nfet_01v8 fingers at 2.6 nA, gate from the 48-unit input diode of tsc_dac with its series
switch, drain at 0.77 V), the tail of a 4-finger tsc_gm and the tail of an 11-finger tsc_buf
(4/16 fingers from a vbn diode at 44 nA a finger, drain at 0.28 V). Both diodes are large enough
to add about 1% to a sigma, alike in every form. The deck holds ten copies of each form, and each
copy is a separate kit instance with its own draw.

tools/fingers.py (`make fingers`) runs the deck at tt, ss_cold and ff_hot without mismatch, and on
30 mismatch samples at tt, through `signoff sim` in build/fingers/bench. It judges the current of
both finger-true forms against (a) within 0.2% at every corner, and their sigma over all 300 draws
within 15%. It fails when two copies of a sample read alike (a shared draw), and prints the spread
within the samples beside the spread over all draws. Ten copies are used because two sigmas from
30 draws each differ by about 18% rms by chance alone, as the first-copy rows below show, so 30
draws could not hold a 15% bound.

Run: `make fingers` on commit 203c114 (kit models only; no cell of the project is simulated).
Both bounds passed.

| Device | Corner | (a) separate fingers | (b) one wide instance | (c) finger-true | (c) in a cell |
|---|---|---|---|---|---|
| DAC unit, eight 0.42/16 fingers | tt | 21.04 nA | -0.026% | 0.000% | 0.000% |
| DAC unit, eight 0.42/16 fingers | ss_cold | 20.99 nA | +19.394% | 0.000% | 0.000% |
| DAC unit, eight 0.42/16 fingers | ff_hot | 21.09 nA | -14.205% | 0.000% | 0.000% |
| tsc_gm tail, four 4/16 fingers | tt | 172.5 nA | 0.000% | 0.000% | 0.000% |
| tsc_gm tail, four 4/16 fingers | ss_cold | 171.7 nA | +1.685% | 0.000% | 0.000% |
| tsc_gm tail, four 4/16 fingers | ff_hot | 173.5 nA | -1.377% | 0.000% | 0.000% |
| tsc_buf tail, eleven 4/16 fingers | tt | 474.5 nA | -0.001% | 0.000% | 0.000% |
| tsc_buf tail, eleven 4/16 fingers | ss_cold | 472.3 nA | +2.045% | 0.000% | 0.000% |
| tsc_buf tail, eleven 4/16 fingers | ff_hot | 477.1 nA | -1.666% | 0.000% | 0.000% |

The wide DAC unit is 19% off at ss_cold because its gate comes from a diode of 0.42 µm fingers.
Where the diode is written wide too, as in tsc_dac at commit 07c2cd9, much of the error cancels
in the mirror, and what is left is the narrowed spread of the end corners of review finding T4.

| Device | Draws | (a) separate fingers | (b) one wide instance | (c) finger-true | (c) in a cell |
|---|---|---|---|---|---|
| DAC unit | 30 samples of 10 copies | 1.583% | 1.116% (-29.5%) | 1.557% (-1.7%) | 1.464% (-7.6%) |
| DAC unit | 30 samples, first copy | 1.691% | 1.106% (-34.6%) | 1.940% (+14.8%) | 1.406% (-16.8%) |
| DAC unit | within the samples | 1.556% | 1.110% (-28.6%) | 1.560% (+0.3%) | 1.434% (-7.8%) |
| tsc_gm tail | 30 samples of 10 copies | 0.485% | 0.446% (-8.0%) | 0.504% (+3.9%) | 0.479% (-1.3%) |
| tsc_gm tail | 30 samples, first copy | 0.372% | 0.499% (+34.0%) | 0.386% (+3.6%) | 0.395% (+6.1%) |
| tsc_gm tail | within the samples | 0.469% | 0.434% (-7.4%) | 0.482% (+2.8%) | 0.483% (+3.0%) |
| tsc_buf tail | 30 samples of 10 copies | 0.317% | 0.273% (-13.7%) | 0.331% (+4.6%) | 0.322% (+1.5%) |
| tsc_buf tail | 30 samples, first copy | 0.374% | 0.281% (-25.0%) | 0.254% (-32.3%) | 0.283% (-24.4%) |
| tsc_buf tail | within the samples | 0.298% | 0.264% (-11.1%) | 0.308% (+3.5%) | 0.305% (+2.6%) |

The sigmas are of the current over its mean, with each form's difference from (a) in brackets.
The kit's terms predict -33% for the wide DAC unit and about -5% for the wide tails.

## The merged extraction

The finger-true merge reproduces signoff's extraction of tsc_int1 finger by finger. On a copy of
commit 07c2cd9 with only this conversion applied, the charge bench of signoff/godtsc.toml (merged
extraction) and that of signoff/tsc_int1.toml (extraction finger by finger) read the same drawn
step at every corner and the same leak at tt and ss_cold. At ff_hot the leaks differ by 1.6%,
about 0.3 µV a period on the bench's 30 mV deviation.

| Corner | Step, finger by finger | Step, merged | Leak a period, finger by finger | Leak, merged (before the conversion) |
|---|---|---|---|---|
| tt | 1.8243 mV | 1.8243 mV | 6.343e-4 | 6.343e-4 (7.049e-4) |
| ss_cold | 1.5174 mV | 1.5174 mV | 7.649e-4 | 7.649e-4 (7.560e-4) |
| ff_hot | 2.1861 mV | 2.1861 mV | 7.108e-4 | 6.994e-4 (7.151e-4) |

Before the conversion the merged step was 1.5337 mV at ss_cold and 2.1673 mV at ff_hot, 1.1% over
and 0.9% under the fingers. The schematic now reads the corners as the drawn core does, and
charge_drawn moved from -1.41% to -0.35% at ss_cold and from +0.19% to -0.65% at ff_hot (-0.46% to
-0.45% at tt).
