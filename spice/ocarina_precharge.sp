* ocarina_precharge: bitline precharge and equalize

.subckt ocarina_precharge bl blb pre_n vdd
* precharge pair, minimum width restores a written bitline to vdd - 50 mV in 1.03 ns at ss_cold (ocarina.sizing)
xpre_l bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_r blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equalize, minimum width because the pair does the restoring
xeq    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ocarina_precharge
