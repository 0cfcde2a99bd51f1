* ocarina_sense_amp: clocked latch behind PMOS isolation

.subckt ocarina_sense_amp bl blb iso sae sa sab vdd vss
* isolation, open while iso is low so sa and sab track the bitlines; iso is high with sae and
* through every write, so a written bitline never pulls a latch node down; two fingers a side share
* the sa or sab drain, each finger its own instance for its own mismatch draw. L=0.18 because in a
* write the fingers beside the written 0 are off across the full supply; 1.01 um keeps the on
* resistance of the 0.84/0.15 fingers they replace
xiso_l0 bl  iso sa  vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.141 pd=2.6 ps=1.29
xiso_l1 bl  iso sa  vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.141 pd=2.6 ps=1.29
xiso_r0 blb iso sab vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.141 pd=2.6 ps=1.29
xiso_r1 blb iso sab vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.141 pd=2.6 ps=1.29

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

* ocarina_sense_hold: sa and sab held at vdd through a write

* In a write iso is high and sae low, so without these the latch nodes float to mid-supply and
* the output latch's buffers draw crossbar current for as long as the write is held. Each side has
* its own inverter of wr_en so that the layout stays a mirror image.
.subckt ocarina_sense_hold sa sab wr_en vdd vss
* wr_en inverters, minimum size, because every gate on wr_en slows the write driver's enable
xinv_pl wr_en_nl wr_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_nl wr_en_nl wr_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_pr wr_en_nr wr_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_nr wr_en_nr wr_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-ups, only holding a node that is already high; L=0.25 so that they leak nothing into a read
xhold_l sa  wr_en_nl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_r sab wr_en_nr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ocarina_sense_hold
