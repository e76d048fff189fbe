# Transconductor pair at ss, 0 C, 1.62 V

## What failed

The first tsc_gm had a pair of nfet_01v8 stacks (four 0.42/15 devices a side, gm/ID about 10 at 22 nA). With both inputs at 0.75 V (vcm of 0.9 V less 150 mV) at ss, 0 C, 1.62 V the pair needs 0.75 to 0.78 V of Vgs, which leaves the tail 33 mV of drain voltage. The tail then carries 28 nA instead of 44 nA, and gm falls by a third. At vcm = 0.95 V the tail still loses 17%.

The same stacks in nfet_01v8_lvt save about 80 mV, but the kit's low-threshold device has a poor Early voltage (about 9 V even at L = 16 um). The plain low-threshold stack gave gm/gds = 260 against the 400 we need.

## Fix

Each side of the pair is now a self-cascode of nfet_01v8_lvt: four 0.42/16 devices under a 1/0.5 top. The long composite sets gm/ID near 10, and the short, wide top works as a cascode over the triode stack below it, which lifts gm/gds to about 710 at tt (630 at ss_cold, 805 at ff_hot). The pair is therefore low-threshold, where the block table asks for nfet_01v8, because the regular device does not fit the input range at ss_cold.

The gm_dc testbench checks the headroom at every corner. It reads the finger's gm with the inputs and the output at the four ends of vcm +/- 150 mV (vcm from 0.9 to 1.0 V) and prints the lowest and highest ratio to gm at vcm.

| corner | gm_headroom_min | gm_headroom_max |
|---|---|---|
| tt | 0.976 | 1.013 |
| ss_cold | 0.930 | 1.004 |
| ff_hot | 0.984 | 1.011 |

The 7% loss at ss_cold occurs only with both inputs at 0.75 V, where the tail sits at about 80 mV against a Vdsat of 60 mV. At vcm = 0.95 V the loss is under 3%.
