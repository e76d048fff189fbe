# Model block benches lost their wire loads

The model's block benches load tsc_int1, tsc_int2 and the output hold with the top level's wiring
on u1, v1, v2 and out, and they read it from the cw_ capacitors of the schematic top level. Once
the macro was drawn those estimates left cells/tsc_biquad.spice, and the first CI run on the drawn
macro stopped the model bench at every corner ("the top level has no wire load cw_u1"), so its four
rows gave no value and the gm_c_five_fingers fault had nothing to catch.

The benches now take each route's capacitance from the netlist they simulate: every capacitor on
the net inside the drawn tsc_biquad less what the blocks on it hold on their own ports (godtsc/model.py,
route_load, with pytest cases). On the drawn macro that reads 3.4 fF on u1, 65.7 fF on v1, 78.8 fF
on v2 and 3.0 fF on out, against the estimates of 10, 20, 15 and 20 fF. With a schematic top level
and schematic blocks it reads zero. `signoff sim signoff/godtsc.toml model --corner tt` then read
fc 1.36% under the transistors and k21/k11 1.500.
