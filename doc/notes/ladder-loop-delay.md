# Ladder loops with a full period of delay

## What failed

The first finger counts of tsc_ladder4 came straight from the leapfrog of the doubly terminated LC ladder (second-order Butterworth prototype, 400 Hz wide about 1 kHz), with each k taken as T over its element. The ideal H(z) of those counts peaked at 1190 Hz, 61 Hz wide, 13 dB high, with its poles at a radius of 0.9925.

## Cause

Every TSC integrator is 1/(z - 1) (M. A. Tan, "Biquadratic Transconductance Switched-Capacitor Filters", section II, equation (1)), and every integrator reads the held states of the period before. A two-integrator loop of the ladder therefore carries z^-2 where the LDI ladder carries z^-1. Each resonator loop with the product p = k12 k21 adds about -p of damping, which is the same effect that the biquad's k11 of 4 fingers takes up (its pole radius squared is 1 - k11 + p).

## Fix

We matched the pole polynomial of the ideal circuit to the bilinear transform of the Butterworth bandpass instead of mapping the elements one by one. With equal damping at both ends (the equal terminations), 400 Hz wide, the match asks for 2.99 fingers of damping, tank products of 30.8 fingers squared and a coupling product of 3.1. The counts are 3, 5 x 6 and 1 x 3. The ideal H(z) of these counts is the ladder's target, and its centre, width and ripple are in the README.
