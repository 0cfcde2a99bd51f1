* ocarina_sense_amp: clocked latch behind PMOS isolation

.subckt ocarina_sense_amp bl blb iso sae sa sab vdd vss
* isolation, open while iso is low so sa and sab track the bitlines; iso is high with sae and
* through every write, so a written bitline never pulls a latch node down; two 0.84 um fingers a
* side share the sa or sab drain, each finger its own instance for its own mismatch draw
xiso_l0 bl  iso sa  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.118 pd=2.26 ps=1.12
xiso_l1 bl  iso sa  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.118 pd=2.26 ps=1.12
xiso_r0 blb iso sab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.118 pd=2.26 ps=1.12
xiso_r1 blb iso sab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.118 pd=2.26 ps=1.12

* latch pull-ups, L=0.3 for matching
xlp_l sa  sab vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_r sab sa  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch pull-downs, drawn as two 1.42 um fingers; the kit adds mismatch to narrow devices, so the
* fingered pair needs 2.83 um for 8 mV where one 2 um device would do (ocarina.sizing), and the
* fingers are rounded up to 10 nm so that their centre lines stay on the 5 nm grid
xln_l sa  sab tail vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.3 ad=0.824 as=0.824 pd=6.26 ps=6.26
xln_r sab sa  tail vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.3 ad=0.824 as=0.824 pd=6.26 ps=6.26

* tail
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ocarina_sense_amp
