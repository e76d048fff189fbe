# m and mult from a cell's nf

## What failed

Written finger-true, a tsc_gm finger device was first `w=4 l=16 m={nf} mult={nf}` inside `.subckt tsc_gm ... nf=1`. ngspice took m and mult as 1 for every nf, with no warning, so a 4-finger transconductor carried the current of one finger and drew the mismatch of one. signoff's LVS reads m in the caller's scope and would have matched it.

## Cause

Each of the kit's transistor subcircuits declares `.param ... nf = 1` of its own. ngspice evaluates the m and mult given on the instance line inside the kit's subcircuit, where that nf shadows the cell's. `m={fingers}` from a parameter of another name scales, and `w={nf*4}`, which the cells wrote before, was never affected.

## Fix

The parameterised cells (tsc_gm, tsc_buf, tsc_dump, and the dump copy in benches/stability.sp) take their finger count as `fingers`, a name that the kit's subcircuits do not declare, and write `m={fingers} mult={fingers}`; every instance passes `fingers=N`. The gm_dc bench reads gm_ratio_nf4 = 1 at tt, ss_cold and ff_hot, and the finger bench (`make fingers`) checks a cell written this way against separate fingers in current and in mismatch sigma. Any name that the kit's subcircuit declares (l, w, nf, ad, as, pd, ps, nrd, nrs, sa, sb, sd, mult) would be read the same way, so the count takes none of them.

A first cure kept the count as nf and copied it into `.param fingers={nf}` inside each cell. That failed wherever a cell's definition reaches ngspice twice: `signoff sim --schematic`, and a configuration that lists tsc_int1 with its schematic, write each child of tsc_int1 once with it and once more as a leaf cell, and ngspice reads the second copy's `.param` as a second formal parameter ("Mismatch: 2 formal but 1 actual params"), then stops. A two-line deck with one subcircuit defined twice, each with an inner `.param`, fails the same way. With the count passed as a parameter of the cell, the duplicate definitions are equal and harmless.
