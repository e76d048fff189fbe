# Drawn Cint stepped 4.8% short

The first drawing of tsc_int1 covered each MIM unit with a met4 plate of its own size, with via3 on a
2 um grid. LVS matched, but the charge bench at tt read a drawn step of 1.713 mV per phase 1 against
the schematic's 1.799 mV (error_pct = -4.76).

The extracted netlist put 485 fF between u1 and vss beside the four cap_mim_m3_1 devices. Magic's
sky130A tech keeps the MIM on a plane of its own, so it also counts met4 over the met3 bottom plate
as wiring capacitance (84 aF/um² of area and 70 aF/um of edge). Over the 4,900 um² of Cint that is
about 5% on top of the device itself. The real top plate is the capm layer, and met4 only has to reach it.

The top plates now carry met4 only where it is needed: Cint's four units meet in a 6 um met4 square at
the block's centre, with four via3 in each unit's inner corner, and Chold and the fixed load each have
a 2 um met4 pad. u1's wiring capacitance to vss fell to 88 fF with 1 um met4 strips down each unit,
and the centre square removes most of what was left.
