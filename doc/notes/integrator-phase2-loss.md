# Integrator loss through the dump load

## What failed

After trim at tt the whole biquad read Q 1.83 and a centre gain of -0.92 dB, where the plan expects 1.99 and -0.04 dB. A fit of the per-period state equations to the transistor biquad at code 13 gave an extra damping of 0.0071 a period on the first integrator and 0.0062 on the second. Each integrator alone, with its held inputs pinned by testbench sources, leaked only 0.0004 to 0.0006 a period. In the loop, U1 and U2 moved during phase 2, when no transconductor is connected to them, and the hold buffers copied that move onto V1 and V2.

## Cause

The dump load was a diode-connected tsc_gm with its inp gate on U. During phase 2 the steering current flows into the dump node, which then sits at U + I/gm of the load. The load's tail follows about half of that move, and the gate of its long input stack (0.42/64 under a 1/0.5 top, some 0.23 pF a finger) couples the tail move into U. U keeps the offset for the rest of phase 2 and gives it back when phase 1 takes the current away from the dump node.

We showed this on tsc_int2 alone at tt with vcm from a source. Its v1 was driven to vcm + 10 mV during phase 2 only, so nothing was integrated. The dump node moved by 10.2 mV, and u2 followed by 0.28 mV within about 1 us and stayed there until the next phase 1. The hold buffer copied it, so v2 read the same 0.28 mV. No charge is lost over a whole period, which is why the integrator testbenches with pinned inputs never saw it.

In the loop this puts a cross term into the held states. The second integrator holds V2 = U2 + 0.028 V1, which acts as a damping of k12 times 0.028. In the first integrator the steering current reads x - V1 and V2, so V1 carries a term in its own value and in V2. The kickback of the hold buffer at the phase-2 edge and the dip of vcm at the same edge (about 0.2 mV) both settle within phase 2 and leave no net term.

## Fix

The dump load is now a leaf cell of its own, tsc_dump (five kit devices with nf fingers), used with the same finger counts (9 and 6) and the same current. It keeps the tsc_gm tail unit, so vbn sets 44 nA a finger, and uses a 1/1 nfet_01v8_lvt pair over a 1/1 pfet_01v8 mirror as in tsc_buf. The pair runs in weak inversion with about 0.58 uS a finger, against 0.22 uS for a tsc_gm finger, and puts 1 um^2 of gate on U a finger, against 27.4 um^2. tsc_gm is unchanged, so tsc_sum and the transconductors are not touched.

With the same phase-2 step, the dump node now moves by 3.6 mV and u2 by 0.003 mV, so the coupling is about 0.0003 of the v1 step. The integrating nodes lost 0.29 pF (tsc_int1) and 0.19 pF (tsc_int2) of gate. The Cint units are 34.91 um and 34.94 um square to restore the totals, and an AC current into the node with phase 1 closed reads the same capacitance as before to within 0.02%.

The new load holds the dump node at U at every corner. The table gives one finger at code 13 with U from 0.75 V to 1.15 V and up to 33 nA (75% of its tail). The offset with no current moves by about 20 mV for each volt of U, which shares charge worth about 0.00005 a period through the 25 fF steering node.

| Corner | Lowest tail voltage | Dump - U, no current | Dump - U, 33 nA into dump | Dump - U, 33 nA out of dump |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.29 V | -3.6 to +3.6 mV | +63 to +74 mV | -70 to -66 mV |
| ss, 0 C, 1.62 V | 0.25 V | -9.5 to -0.8 mV | +58 to +70 mV | -77 to -72 mV |
| ff, 70 C, 1.98 V | 0.35 V | +1.6 to +8.3 mV | +71 to +81 mV | -68 to -64 mV |

## Results

The fit uses the whole biquad at code 13, 60 periods with U1 started 20 mV off and a 10 mV input step in phase 2 of period 30. V1 and V2 at the end of each phase 2 are fitted against the input and the previous held states. The loop gains below include the hold buffers' gain of 0.997.

| Figure | Before, tt | After, tt | After, ss, 0 C, 1.62 V | After, ff, 70 C, 1.98 V |
|---|---|---|---|---|
| k11 | 0.1756 | 0.1787 | 0.1673 | 0.1889 |
| k12 | 0.2204 | 0.2234 | 0.2095 | 0.2360 |
| k21 | 0.2670 | 0.2704 | 0.2536 | 0.2854 |
| leak, first integrator | 0.0071 | 0.0007 | 0.0009 | 0.0007 |
| leak, second integrator | 0.0062 | 0.0002 | 0.0003 | 0.0001 |
| fc of the fitted poles | 1011.0 Hz | 1012.1 Hz | 948.1 Hz | 1070.1 Hz |
| Q of the fitted poles | 1.84 | 2.00 | 1.94 | 2.06 |

The same fit on the old integrators at ss, 0 C, 1.62 V gave leaks of 0.0068 and 0.0060 and Q 1.79.

The function testbench at tt now reads -0.11 dB at 1 kHz, where it read -0.93 dB, and a selectivity of 17.6 dB. The supply current stays at 6.1 uA.

Note that the loop gains at code 13 sit 1.5% to 2.5% above the design values of 0.176, 0.220 and 0.264 (godtsc architecture, Signal flow). This is not new. The extra damping used to mask it, and tsc_int2 alone already stepped 0.2727 of the v1 offset a period with the old load (0.2708 now, because the dump node moves less and the steering node shares less charge at the phase-1 edge). Trim takes it up along with fc.
