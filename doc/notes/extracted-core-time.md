# Whole-biquad runs with the extracted core

## What failed

With tsc_int1 taken from signoff's extraction, every whole-biquad bench got about twice as slow: about 1.2 s of processor time per clock period at tt, against 0.60 s for the schematic. The clean-clone CI run of commit 812a460 took 56.3 minutes of wall time and 258 processor-minutes on 8 cores. That is over the 180 processor-minutes that let a 2-core machine finish within CI's 120-minute limit.

## Cause

The drawn core lays every transconductor, tail and mirror out as single 0.42 µm to 4 µm fingers closed by dummies. The extraction therefore holds 337 transistors (92 of them dummies) where the schematic has 44 multi-finger devices. Each finger is a separate BSIM4 instance that ngspice evaluates at every time step, the dummies included.

## Fix

tools/merge_fingers.py (`make extracted`) writes the extraction again with each set of parallel fingers as one multi-finger device, as the schematic writes it. It drops the dummies, whose drain and source are one supply net, and keeps every wiring capacitor. signoff/godtsc.toml names this netlist as tsc_int1's `extracted` view, and signoff checks that it matches the schematic. signoff/tsc_int1.toml still judges charge_drawn on the extraction finger by finger. A period now costs about 0.6 s. The clean-clone CI run of commit 4c8cebc took 31.1 minutes and 124 processor-minutes.

Two effects of the merge are known:
- At the end corners the merged netlist reads the range margins about 0.6% wider, because the kit's corner shift of the threshold depends on each instance's width (see the note on finger scaling at the process corners).
- The first version summed each finger's drain junction on the merged drain, even for a finger that shares its diffusions the other way round. That misplaced 1.2 µm² of junction on the hold buffer's tail and 0.15 µm² on the steering node of gm_a's mirror. Each junction is now summed on the terminal whose net it is on.

The merged netlist is now finger-true, one instance of the finger's width with m = mult = N for each set of parallel fingers, so it reads the corners as the fingers do and the 0.6% difference is gone (doc/notes/finger-true-netlists.md).
