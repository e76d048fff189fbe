# Via3 off the grid at the decap contacts

The first drawing of tsc_bias passed LVS but failed DRC at the top-plate contacts of the MIM decaps:
KLayout reported via3.1_a and via3.1_b (via3 narrower or longer than 0.2 um) and Magic 'MiM cap contact
width < 0.32um'. Each contact sat at the middle of its unit, and half of a 15.655 or 15.675 um side
falls between the 5 nm grid points. Block.rect snaps each edge of a via on its own, so the vias came
out 0.195 or 0.205 um tall.

The contact height is now snapped before the vias are placed, and `signoff run signoff/tsc_bias.toml`
found no DRC error in KLayout or in Magic.
