# Via2 enclosure at the hold stack

The first drawing of tsc_sh failed DRC at the via stack that takes hold from met1 up to the met4
contact of Chold: KLayout reported via2.5 and Magic via2.4a. The stack stood on a 0.32 µm met2 square,
which leaves 0.06 µm around the 0.2 µm via2, and the rule wants 0.085 µm on two adjacent sides. KLayout's
deck labels the check as met3 enclosure, but it measures met2. The buses of the channel pass because they
run long in one direction.

The stack's met2 is now a 0.5 µm pad.
