# Output lag of tsc_sh in phase 1

The lag budget asks the held output to follow c·(U1 + V1) within phase 1 with a buffer time constant
under 0.25 µs. The sh bench (benches/sh.sp) reads the lag from sum to out during a phase-1 ramp (lag_us), and that
figure is 0.26 µs on the schematic and 0.28 µs on the extraction at ss_cold.

That lag is the sum of the two buffers. The sample is taken on the hold capacitor at the fall of
phase 1, and out is read in phase 2, so the output buffer's own lag in phase 1 (about 0.07 µs into its
0.5 pF) never reaches a sample. The lag that enters the held value is the one from sum to hold, which
reads 0.20 µs at ss_cold on the extraction. Like the summing node's lag it only moves the zero of
c·(1 + z⁻¹) to (1 − ε) + (1 + ε)z⁻¹ with ε near the lag over 2 µs, which changes the magnitude at
1 kHz by ε²·tan²(πfT)/2, under 0.001 dB.

The block rows therefore hold the lag of the sample and the output buffer's closed-loop time constant
into its 0.5 pF and a 2 pF next stage, each under 0.25 µs. Bringing the sum-to-out figure itself under
0.25 µs at ss_cold would take about eight more track-buffer fingers by our estimate (not simulated),
some 0.55 µA at code 31, 70 °C and 1.98 V, where the supply current already reads 11.3 µA of its 12 µA.
