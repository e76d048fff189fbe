# Opening the loop of tsc_buf

## What failed

The stability testbench was to break each buffer loop with a large inductor and inject through a large capacitor. tsc_buf has the ports in, out, vbn, vdd and vss, and its inverting input is tied to out inside the cell, so no wire of the loop passes through the testbench.

With the first buffer sizing tried, an opened copy (feedback gate on its own node, broken with 1 GH and 1 F) gave phase margins 15 to 30 degrees lower than a step response of the real cell implies. At 0.1 pF of load the copy read 28 degrees while the closed buffer overshot by 12.5% (about 50 degrees). The injection source drives the feedback gate, so the gate's Cgd to out becomes a feedforward path that the closed loop does not have.

## Fix

The stability testbench drives the buffer input (the integrating node) with an AC source and reads the hold node inside the integrator. For a unity-feedback loop the closed-loop response T gives the loop gain A = T/(1 - T), and the phase margin is read at |A| = 1. A 5 mV step on the same circuits prints the overshoot as a cross-check. Both hold buffers are checked in place, with the hold switch open and closed, and with the second integrator's gates and the top-level wire estimates on v1 and v2.
