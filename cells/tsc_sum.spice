* tsc_sum: sum - vcm = (u1 + v1)/3 by finger ratio
.subckt tsc_sum u1 v1 sum vcm vbn vdd vss

* inputs, two fingers each
* Twice the 1:1:3 stage, because the drawn summing node carries about 120 fF of wiring (mostly the
* field poly of the 0.42/16 gates) and the input of the track buffer, and one load of three fingers
* left its time constant at 0.53 us at ss, 0 C, over a quarter of phase 1.
xgm_u u1 vcm sum vbn vdd vss tsc_gm fingers=2
xgm_v v1 vcm sum vbn vdd vss tsc_gm fingers=2

* load, six fingers diode-connected through the inn side
* tsc_gm is written finger-true, so the 1:3 ratio holds at every corner.
xload vcm sum sum vbn vdd vss tsc_gm fingers=6

.ends tsc_sum
