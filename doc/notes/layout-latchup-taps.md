# Tap bars every few strips

The first full drawing of tsc_int1 passed LVS and the kit's KLayout deck at once, but Magic's full
rules gave 108 errors of LU.2 (N-diff distance to P-tap must be under 15 um) and 50 of LU.3 (P-diff
distance to N-tap). Taps stood only at the top and bottom of each group of strips, and the
transconductor tails (eleven 4 um strips) and the p-side loads span more than 30 um.

A tap bar across the full width now follows every two or three strips, and the common-centroid rows
take theirs after the third and sixth finger, so the pattern stays symmetric.
