* ocarina_sense_amp: clocked latch behind PMOS isolation

.subckt ocarina_sense_amp bl blb sae sa sab vdd vss
* isolation, open while sae is low so sa and sab track the bitlines
xiso_l bl  sae sa  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiso_r blb sae sab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch pull-ups, L=0.3 for matching
xlp_l sa  sab vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_r sab sa  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch pull-downs, 0.6 um2 each keeps the pair near 4 mV of threshold mismatch
xln_l sa  sab tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_r sab sa  tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ocarina_sense_amp
