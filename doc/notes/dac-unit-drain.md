# Ratio DAC units and their drain voltage

## What failed

The first ratio DAC steered bare 4/20 nfet_01v8 units between the output and the input diode. The DAC bench (`signoff sim signoff/godtsc.toml dac --corner tt`, schematic) read imaster at code 15 as 1.016 of iref, where the law gives 0.968, and at 0 °C it moved from 0.975 of iref at 1.62 V to 1.044 at 1.98 V. That 7% would move fc by about 4.5% over the supply, nearly all of the ±5% drift budget.

## Cause

The kit's nfet_01v8 wider than about 0.55 µm carries 2.3 to 3.2% more current at 0.8 V of drain than at 0.5 V, at L = 16 µm and L = 20 µm alike, while a 0.42 µm device gains only 0.6 to 0.8%. The gm/ID tables (`make gmid`) show the same, with gds/ID near 0.09 /V for 4/20 against 0.03 /V for 0.42/20 at 0.7 V of drain. The output-side units sit at the imaster node, which is vdd less the master diode's Vgs and follows the supply, while the diode-side units sit at their own Vgs. The NMOS copy that feeds the PMOS diode had the same problem.

## Fix

Every unit now sits under an nfet_01v8_lvt 4/1 cascode finger whose gate is tied to the unit's gate (a self-cascode). Each unit's drain is then held 0.13 to 0.17 V above vss on both sides of every mirror, and the reference diode and its copies are built the same way. The DAC bench reads imaster at code 15 between 0.990 and 0.995 of iref over every corner, supply and temperature, against 0.989 from the law, and the supply accounts for 0.37% of that. Narrow 0.42 µm units would have kept the drain effect small, but they need about 19 fingers a unit for 1% of mismatch (see the note on the unit's mismatch).
