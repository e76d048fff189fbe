# Source rail of the drawn PMOS pair

## What failed

The first drawing of tsc_dac matched in LVS, but DRC failed on the PMOS pair's strips: KLayout gave
20 errors of m1.4 (mcon periphery must be enclosed by met1) and Magic 100 of met1.4, all at the right
end of the strips.

## Cause

Each strip of four 4/20 fingers ties its three source columns together with a met1 rail above the
contact row. The rail was drawn from the centre of the first source column to the centre of the last,
so the mcon of the last column stood half outside it. The first column was covered only because its
stub to the vdd bus overlaps it.

## Fix

The rail now runs half a wire width beyond both end columns. `signoff run signoff/tsc_dac.toml` then
found no DRC error in KLayout or in Magic.
