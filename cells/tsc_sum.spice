* tsc_sum: sum - vcm = (u1 + v1)/3 by finger ratio
.subckt tsc_sum u1 v1 sum vcm vbn vdd vss

* inputs, one finger each
xgm_u u1 vcm sum vbn vdd vss tsc_gm fingers=1
xgm_v v1 vcm sum vbn vdd vss tsc_gm fingers=1

* load, three fingers diode-connected through the inn side
* One instance of three fingers reads the corners as three separate fingers do, because tsc_gm is
* written finger-true, so the 1:3 ratio holds at every corner.
xload vcm sum sum vbn vdd vss tsc_gm fingers=3

.ends tsc_sum
