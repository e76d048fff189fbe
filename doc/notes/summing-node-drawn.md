# Summing node slowed by the drawn blocks

## What failed

With tsc_sum and tsc_sh drawn and extracted, the sum bench read the summing node's time constant at
0.528 µs at ss_cold, over the 0.5 µs row (a quarter of phase 1). The schematic with its estimated
15 fF of wire had read 0.407 µs.

## Cause

The extraction puts about 77 fF of wiring on sum inside tsc_sum and 42 fF inside tsc_sh. Most of it
is field poly: each 0.42/16 gate of the load's diode side runs 16 µm along the diffusion with its end
caps and gate bar over field, about 14 fF for each of the load's strips, and the track buffer's input
gates add their own. That is the shape of the long devices themselves, so a different drawing of the
same devices would not remove it. The node's conductance is the load's three fingers, 0.66 µS.

## Fix

The stage is doubled: two fingers on each input and six on the load, so the ratio stays 1:1:3. A
quick check with two extracted copies of the old cell in parallel read 0.428 µs at ss_cold. The
redrawn cell (inputs and load in the mirrored pattern l u l v l l v l u l) reads 0.430 µs at
ss_cold in the sum bench with tsc_sh extracted. It costs five more tails (about 0.22 µA at tt) and one
more finger's gate on u1 and on v1.
