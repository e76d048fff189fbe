* tsc_sum: sum - vcm = (u1 + v1)/3 by finger ratio
.subckt tsc_sum u1 v1 sum vcm vbn vdd vss

* inputs, one finger each
xgm_u u1 vcm sum vbn vdd vss tsc_gm nf=1
xgm_v v1 vcm sum vbn vdd vss tsc_gm nf=1

* load, three fingers diode-connected through the inn side
* Three 1-finger instances rather than one of nf=3: the kit shifts the threshold at a corner by an
* amount that depends on a device's total width, which moves a 1:3 finger ratio by 1% at ss.
xload1 vcm sum sum vbn vdd vss tsc_gm nf=1
xload2 vcm sum sum vbn vdd vss tsc_gm nf=1
xload3 vcm sum sum vbn vdd vss tsc_gm nf=1

* estimated wire load of the summing node
cw_sum sum vss 15f

.ends tsc_sum
