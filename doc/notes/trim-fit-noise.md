# Trim fit under sample noise

## What failed

A plain least-squares fit of the difference equation reads the centre frequency high when the held samples carry white noise. On a step record synthesized from the reference H(z), with 150 uV rms of seeded noise on a 10 mV step, the equation-error fit read fc 22% high on average over 200 seeds. With 144 uV of noise a 1 kHz part reads about 1.2 kHz.

## Cause

The equation-error fit regresses y[n] on the measured y[n-1] and y[n-2]. Noise on those regressors is correlated with nothing in y[n], so a1 and a0 are pulled towards zero, which moves the poles and raises fc. More samples do not remove the bias.

## Fix

godtsc.fit.fit_step starts from the equation-error solution and refines it by output error: the model is simulated from the input with its offset and initial state free, and the simulated record is fitted to the measured one (scipy.optimize.least_squares). Noise then enters only the residual, and the estimate is unbiased.

| Records averaged | fc mean error | fc scatter (1 sigma) |
|---|---|---|
| 1 | -0.03% | 0.72% |
| 4 | -0.03% | 0.36% |
| 8 | -0.01% | 0.24% |
| 16 | -0.01% | 0.18% |

These are 200 seeds at 150 uV rms. The test holds 16 averaged steps to 0.25% rms and 0.6% worst over 20 seeds. A transient simulation carries no device noise, so the benches fit a single step.
