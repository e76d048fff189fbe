# ngspice start-up file in a run folder

## What failed

Each trim run writes a .spiceinit with `set num_threads=1` into its own folder. ngspice 45 reads the .spiceinit of its working folder and then skips the one in SPICE_USERINIT_DIR. Under signoff that drops the start-up lines that signoff provides, among them `set ngbehavior=hsa`, which the kit's models need.

## Fix

godtsc.spice.spiceinit copies the lines of $SPICE_USERINIT_DIR/.spiceinit when that file exists, drops any other `num_threads` setting and puts `set num_threads=1` first. Without SPICE_USERINIT_DIR it writes the kit's own lines (`set ngbehavior=hsa`, `set ng_nomodcheck`). The .control block also starts with `set num_threads=1`, and OMP_NUM_THREADS is 1 in the run's environment.
