* fingers: one device as separate fingers (a), one wide instance (b) and the finger-true form (c)
* Ten copies of each form draw their own mismatch, so a sample gives ten draws of every form.

vdd vdd 0 {vdd}

* DAC unit, eight 0.42/16 fingers
.subckt dac_separate d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x7 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_separate

.subckt dac_wide d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=16 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
.ends dac_wide

.subckt dac_true d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_true

* form (c) as the cells write it
* Inside the kit's subcircuit its own nf (1) would shadow a count called nf, so the count is fingers.
.subckt dac_cell d g fingers=1
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 m={fingers} mult={fingers} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_cell

* tail units, 4/16 fingers
.subckt tail4_separate d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x4 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail4_separate

.subckt tail4_wide d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
.ends tail4_wide

.subckt tail4_true d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail4_true

.subckt tail11_separate d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x4 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x5 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x6 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x7 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x8 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x9 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x10 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
x11 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail11_separate

.subckt tail11_wide d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=44 l=16 nf=11 ad=12.76 as=12.76 pd=94.38 ps=94.38
.ends tail11_wide

.subckt tail11_true d g
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 m=11 mult=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail11_true

.subckt tail_cell d g fingers=1
vmeter d inner 0
x1 inner g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 m={fingers} mult={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail_cell

* DAC gate: the 48-unit input diode of tsc_dac with its series switch, 1 uA, 2.6 nA a finger
* Its 384 fingers add about 1% to the sigma of an 8-finger unit, alike in every form.
iref vdd ref_gate 1u
xsw_ref ref_gate vdd ref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=48 mult=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ref ref ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=384 mult=384 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC units, drain at 0.77 V (a branch drain at tt)
vdac dac 0 0.77
xdac_a1 dac ref_gate dac_separate
xdac_a2 dac ref_gate dac_separate
xdac_a3 dac ref_gate dac_separate
xdac_a4 dac ref_gate dac_separate
xdac_a5 dac ref_gate dac_separate
xdac_a6 dac ref_gate dac_separate
xdac_a7 dac ref_gate dac_separate
xdac_a8 dac ref_gate dac_separate
xdac_a9 dac ref_gate dac_separate
xdac_a10 dac ref_gate dac_separate
xdac_b1 dac ref_gate dac_wide
xdac_b2 dac ref_gate dac_wide
xdac_b3 dac ref_gate dac_wide
xdac_b4 dac ref_gate dac_wide
xdac_b5 dac ref_gate dac_wide
xdac_b6 dac ref_gate dac_wide
xdac_b7 dac ref_gate dac_wide
xdac_b8 dac ref_gate dac_wide
xdac_b9 dac ref_gate dac_wide
xdac_b10 dac ref_gate dac_wide
xdac_c1 dac ref_gate dac_true
xdac_c2 dac ref_gate dac_true
xdac_c3 dac ref_gate dac_true
xdac_c4 dac ref_gate dac_true
xdac_c5 dac ref_gate dac_true
xdac_c6 dac ref_gate dac_true
xdac_c7 dac ref_gate dac_true
xdac_c8 dac ref_gate dac_true
xdac_c9 dac ref_gate dac_true
xdac_c10 dac ref_gate dac_true
xdac_cell1 dac ref_gate dac_cell fingers=8
xdac_cell2 dac ref_gate dac_cell fingers=8
xdac_cell3 dac ref_gate dac_cell fingers=8
xdac_cell4 dac ref_gate dac_cell fingers=8
xdac_cell5 dac ref_gate dac_cell fingers=8
xdac_cell6 dac ref_gate dac_cell fingers=8
xdac_cell7 dac ref_gate dac_cell fingers=8
xdac_cell8 dac ref_gate dac_cell fingers=8
xdac_cell9 dac ref_gate dac_cell fingers=8
xdac_cell10 dac ref_gate dac_cell fingers=8

* tail gate: vbn from 200 tail units at 44 nA each
* A diode this large adds under 1% to the sigma of a 4-finger tail.
ibn vdd vbn 8.8u
xdiode_bn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 m=200 mult=200 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails of a 4-finger tsc_gm and an 11-finger tsc_buf, drain at 0.28 V (the tail node at tt with the inputs at vcm)
vtail tail 0 0.28
xtail4_a1 tail vbn tail4_separate
xtail4_a2 tail vbn tail4_separate
xtail4_a3 tail vbn tail4_separate
xtail4_a4 tail vbn tail4_separate
xtail4_a5 tail vbn tail4_separate
xtail4_a6 tail vbn tail4_separate
xtail4_a7 tail vbn tail4_separate
xtail4_a8 tail vbn tail4_separate
xtail4_a9 tail vbn tail4_separate
xtail4_a10 tail vbn tail4_separate
xtail4_b1 tail vbn tail4_wide
xtail4_b2 tail vbn tail4_wide
xtail4_b3 tail vbn tail4_wide
xtail4_b4 tail vbn tail4_wide
xtail4_b5 tail vbn tail4_wide
xtail4_b6 tail vbn tail4_wide
xtail4_b7 tail vbn tail4_wide
xtail4_b8 tail vbn tail4_wide
xtail4_b9 tail vbn tail4_wide
xtail4_b10 tail vbn tail4_wide
xtail4_c1 tail vbn tail4_true
xtail4_c2 tail vbn tail4_true
xtail4_c3 tail vbn tail4_true
xtail4_c4 tail vbn tail4_true
xtail4_c5 tail vbn tail4_true
xtail4_c6 tail vbn tail4_true
xtail4_c7 tail vbn tail4_true
xtail4_c8 tail vbn tail4_true
xtail4_c9 tail vbn tail4_true
xtail4_c10 tail vbn tail4_true
xtail4_cell1 tail vbn tail_cell fingers=4
xtail4_cell2 tail vbn tail_cell fingers=4
xtail4_cell3 tail vbn tail_cell fingers=4
xtail4_cell4 tail vbn tail_cell fingers=4
xtail4_cell5 tail vbn tail_cell fingers=4
xtail4_cell6 tail vbn tail_cell fingers=4
xtail4_cell7 tail vbn tail_cell fingers=4
xtail4_cell8 tail vbn tail_cell fingers=4
xtail4_cell9 tail vbn tail_cell fingers=4
xtail4_cell10 tail vbn tail_cell fingers=4
xtail11_a1 tail vbn tail11_separate
xtail11_a2 tail vbn tail11_separate
xtail11_a3 tail vbn tail11_separate
xtail11_a4 tail vbn tail11_separate
xtail11_a5 tail vbn tail11_separate
xtail11_a6 tail vbn tail11_separate
xtail11_a7 tail vbn tail11_separate
xtail11_a8 tail vbn tail11_separate
xtail11_a9 tail vbn tail11_separate
xtail11_a10 tail vbn tail11_separate
xtail11_b1 tail vbn tail11_wide
xtail11_b2 tail vbn tail11_wide
xtail11_b3 tail vbn tail11_wide
xtail11_b4 tail vbn tail11_wide
xtail11_b5 tail vbn tail11_wide
xtail11_b6 tail vbn tail11_wide
xtail11_b7 tail vbn tail11_wide
xtail11_b8 tail vbn tail11_wide
xtail11_b9 tail vbn tail11_wide
xtail11_b10 tail vbn tail11_wide
xtail11_c1 tail vbn tail11_true
xtail11_c2 tail vbn tail11_true
xtail11_c3 tail vbn tail11_true
xtail11_c4 tail vbn tail11_true
xtail11_c5 tail vbn tail11_true
xtail11_c6 tail vbn tail11_true
xtail11_c7 tail vbn tail11_true
xtail11_c8 tail vbn tail11_true
xtail11_c9 tail vbn tail11_true
xtail11_c10 tail vbn tail11_true
xtail11_cell1 tail vbn tail_cell fingers=11
xtail11_cell2 tail vbn tail_cell fingers=11
xtail11_cell3 tail vbn tail_cell fingers=11
xtail11_cell4 tail vbn tail_cell fingers=11
xtail11_cell5 tail vbn tail_cell fingers=11
xtail11_cell6 tail vbn tail_cell fingers=11
xtail11_cell7 tail vbn tail_cell fingers=11
xtail11_cell8 tail vbn tail_cell fingers=11
xtail11_cell9 tail vbn tail_cell fingers=11
xtail11_cell10 tail vbn tail_cell fingers=11

.control
set num_threads=1
op

* drain current of every copy, in nA
foreach device dac tail4 tail11
  foreach form a b c cell
    foreach copy 1 2 3 4 5 6 7 8 9 10
      let {$device}_{$form}_na_{$copy} = i(v.x{$device}_{$form}{$copy}.vmeter)*1e9
      print {$device}_{$form}_na_{$copy}
    end
  end
end
.endc
.end
