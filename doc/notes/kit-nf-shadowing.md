# m and mult from a cell's nf

## What failed

Written finger-true, a tsc_gm finger device was first `w=4 l=16 m={nf} mult={nf}` inside `.subckt tsc_gm ... nf=1`. ngspice took m and mult as 1 for every nf, with no warning, so a 4-finger transconductor carried the current of one finger and drew the mismatch of one. signoff's LVS reads m in the caller's scope and would have matched it.

## Cause

Each of the kit's transistor subcircuits declares `.param ... nf = 1` of its own. ngspice evaluates the m and mult given on the instance line inside the kit's subcircuit, where that nf shadows the cell's. `m={fingers}` from a parameter of another name scales, and `w={nf*4}`, which the cells wrote before, was never affected.

## Fix

Every parameterised cell (tsc_gm, tsc_buf, tsc_dump, and the dump copy in benches/stability.sp) copies its nf into `.param fingers={nf}` and writes `m={fingers} mult={fingers}`. The gm_dc bench now reads gm_ratio_nf4 = 1 at tt, ss_cold and ff_hot, and the finger bench (`make fingers`) checks a cell written this way against separate fingers in current and in mismatch sigma. Only nf was tried, but any name that the kit's subcircuit declares (l, w, ad, as, pd, ps, nrd, nrs, sa, sb, sd, mult) would be read the same way, so m and mult take no such name.
