# Crossing runs after tsc_int1 was drawn

## What failed

`make crossings` stopped with "unknown subckt ... tsc_int1" in the stability bench and
"tsc_int1 is not in library.cells and has no [[cell]] entry" in the charge bench, so only 45 of 96
entries were measured. The runs recorded in doc/crossings.md had been made before tsc_int1 was drawn.

## Cause

Once tsc_int1 was drawn it left the levels that the benches include and became a [[cell]] of
signoff/godtsc.toml. tools/crossings.py copied only the [library] table into its own configuration,
so no netlist defined tsc_int1.

## Fix

The crossing configuration lists every drawn cell among the leaf cells as its schematic, since the
crossings judge the schematic. The tool also runs the DAC bench now, and the run on commit 58bbb9c
met 97 of 100 entries (doc/crossings.md).
