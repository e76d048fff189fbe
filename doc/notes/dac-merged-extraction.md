# Merging the fingers of the drawn DAC

## What failed

`tools/merge_fingers.py build/extracted/tsc_dac.spice ...` stopped with "could not convert string to
float: '4.92344k'", so the drawn DAC has no merged, finger-true extraction for the whole-biquad benches.

## Cause

Magic gives the whole diffusion area and perimeter of a node to one device on it. The vss node of the
DAC array holds every unit's source and every dummy, about 665 um² and 4.9 mm of edge, and Magic writes
that perimeter with a SPICE scale suffix (ps=4.92344k, and ps=1.36222k on vdd, which holds the PMOS
pair's sources and dummies). The merge reads each parameter with float(), which takes no suffix. The
extraction of tsc_int1 has no value that large.

## Fix

The merge now reads every value as a SPICE number with its scale suffix (f, p, n, u, m, k, meg, g,
t) before it sums junctions, and refuses one it cannot read. On the drawn DAC it gives 42 devices,
the schematic's count, from 834 extracted transistors, 224 of them dummies.
