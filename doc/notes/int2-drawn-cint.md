# Integrating capacitance of the drawn tsc_int2

tsc_int2 is drawn on the shapes of tsc_int1. Cint's four 34.94 um units form a 2 x 2 block whose
centre is level with the lowest u2 gate, and the fixed load and Chold sit above it, level with the
hold rows, so the u2 and hold buses stay within the rows that use them.

Once the cell was extracted we read the total capacitance on u2 as the integrating-node note does,
with the capacitance deck of the model bench (godtsc/model.py) cut down to the integrator alone.
Phase 1 is held closed by a static clock input, u2 is held at vcm through 10 MΩ, v2 is pinned to a
copy of vcm, and a 1 A AC current at 100 kHz goes into u2, so C = Im(1/v(u2))/(2π·100 kHz). The
runs were ngspice at tt on the working tree after commit 651956d, with build/extracted/tsc_int2.spice
from `signoff extract signoff/tsc_int2.toml tsc_int2`.

| Netlist | Capacitance on the integrating node at tt |
|---|---|
| tsc_int2, extracted | 10.014 pF |
| tsc_int2, schematic (no wire loads) | 9.945 pF |
| tsc_int1, extracted | 10.017 pF |
| tsc_int1, schematic (no wire loads) | 9.937 pF |

The drawn node is 0.14% over 10 pF and 0.03% under the drawn first integrator, so k21 over k11
keeps its 6/4 and the units were not resized.

Once the summing stage was doubled (doc/notes/summing-node-drawn.md), u1 carried 0.21 pF more than u2
with the summing stage on it, as the model bench's capacitance deck reads it. tsc_int1's units were cut
from 34.91 to 34.53 um instead, and that deck then reads 10.013 pF on both nodes at tt.
