# Charge bench read a step seven times too small

The first charge bench pinned the first integrator's v1 and v2 to the macro's vcm pin with zero-volt
sources. At tt it read a step of 0.25 mV per phase 1 for 10 mV in, against the expected 1.76 mV, and a
leak of 0.0011 a period.

The hold switch closes onto v1 in phase 2, so the hold buffer then drove the vcm node through that
source. vcm is a weak node made from about 0.1 µA, and the buffer lifted it by 1.4 mV while u1 itself
stood still. The bench measured u1 against vcm, so the phase-1 step looked as if it drained away in
phase 2.

The fix pins v1 with its own source at the operating point's vcm, applies the input against v1 and
measures u1 against v1. Nothing in the bench now loads the vcm pin but the transconductor gates, as in
the macro.
