# Step record of the whole biquad

## What failed

The first step fits on the transistor biquad at tt (code 13, 27 C, 1.8 V) gave a centre gain that moved with the number of samples kept before the step: -1.13 dB with 8 samples, -0.88 dB with 40. The fitted poles hardly moved, but the output-error residual was 7 to 10 uV where a clean record leaves under 1 uV. A second, smaller spread came from the first sample of the run, which changed by up to 86 uV with the simulator's maximum time step.

## Cause

Two samples were not free responses of the filter.

The step edge sits in phase 2, 9 us before the next sample. The 10 kOhm source charges the input's gate capacitance from vcm, which dips by about 700 uV and recovers with a time constant near 4 us. It was still 90 uV low at the sample, while out was held and did not move. Reading out against vcm at that instant put a 90 uV error into the last sample before the step, which the free offset and initial state then carried into the numerator.

The first period starts from the operating point on the clock's first edge, so the output hold has not yet tracked anything. That sample depends on how the simulator takes the first edge.

## Fix

- out is read against the median of vcm over all sample instants. vcm holds within about 1 uV at +30 us in every other period.
- Each step run simulates one extra period at the start and drops it, so 8 samples before the step and 64 after come from 73 simulated periods.
- The fit refuses a record with fewer than 4 samples before the step, because the offset and the two initial states are free. With 2 samples it returned b2 = 0.31 and +19 dB.

After the fix the same record gives fc 1010.77 Hz, Q 1.842 and -0.87 dB for any lead-in of 3 to 24 samples, with 0.45 uV of residual.
