# A short between v1 and p1b at the top level

The first LVS run of the drawn macro found v1 and p1b as one net. The direct met3 link that takes v1
from tsc_int1 into the summing stage ran at the height where p1b's route leaves the bottom of its
bus in tsc_int1, and it crossed p1b's via2 landing.

The link now runs 5 um lower, below every clock landing, and layout/tsc_biquad.py keeps a list of
the met3 and met4 it draws, net by net, and stops with the place whenever a new shape comes within
0.3 um of another net's route or of a block's own met3 or met4. The same check refused the first
route of imaster and icm, which crossed tsc_bias's decoupling capacitors; they now run above
tsc_bias.
