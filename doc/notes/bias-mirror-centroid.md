# One centroid for the master diode and its vbn copy

## What failed

The plan asks for the 55 fingers of the master diode and the 13 of its vbn copy in rows that put
both centroids on one point. Our first arrangements mirrored every row about the middle of the
array, as tsc_dac does, and none of them could do it. Under point symmetry a device with an odd
finger count needs a finger on the centre point, and here both counts are odd. Inside a row each
drain column serves the two fingers beside it, so the fingers come in pairs, with a single finger
only where a drain column ends a row.

## Fix

The copy is placed by its sums instead of by symmetry. The array has fourteen rows of five slots,
seven on each side of a tap bar that takes one row pitch, so the gates sit on a uniform grid in both
directions, and rows +1 and -1 hold four fingers, offset by one slot from each other, to make 68.
Because the structure is point-symmetric, the whole array's centroid is its middle, and a copy
centroid on the middle puts the master's there too. A search over the start of each row (drain or
source column) and over one copy unit (a pair or an end single) a row gave placements whose sums of
x and y come out at exactly 13 times the middle. We kept one with no two copy units touching, the
copy in nine of the fourteen rows and its second moments 3% over the array's along the rows and 0.3% across
them, so a quadratic gradient also moves both devices nearly alike.

layout/tsc_bias.py lists the rows and asserts both centroids when it runs. It prints

    imaster  55 fingers, centroid (40.850, 78.870)
    vbn      13 fingers, centroid (40.850, 78.870)
