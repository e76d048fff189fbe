# Trim reading averaging

## What failed

With noise drawn from the noise bench's estimate at ff_hot, a reading of 400 averaged 10 mV steps
read fc with 0.110% rms error over 1000 seeded readings, above the 0.1% it was sized for. 16 steps
read 0.56% rms. These come from the fit_noise bench's draws and seeds with the step count changed
(a one-off run outside the tree, on the working tree of commit 4e3b375).

## Cause

The white part of the noise had been taken as 150 uV rms a sample, which is about the summing
stage's in-band figure. White noise spread over the 12.5 kHz Nyquist band puts only 0.35 of its rms
into 500 Hz to 2 kHz, so the noise bench's 125.4 uV in the band from the summing stage is 362 uV a
sample. With the output buffer and the output hold's kT/C the white part is 372 uV a sample, and at
640 steps it gives 0.073% rms alone where the shaped part gives 0.047% (fit_noise bench, 200 seeds
each). A larger step would raise the signal, but at ss_cold and code 31 a 20 mV step already reads
fc 0.066% under a 5 mV one, against 0.05% (doc/trim_step.md).

## Fix

The fit_noise bench draws every source of the noise bench at its own injection point and level and
carries it to the output through the per-period model. The reading keeps the 10 mV step and takes
640 steps (STEPS in godtsc/trim.py), 1.84 s a code, and reads 0.088% rms and 0.29% at worst over
1000 readings.
