* ocarina_precharge: bitline precharge and equalize

.subckt ocarina_precharge bl blb pre_n vdd
* precharge pair, 0.84 um: a written bitline of the extracted column (0 V, sense node behind open
* isolation) is back within 50 mV of vdd 0.85 ns after pre_n falls at ss_cold and 0.81 ns at
* sf_cold, inside the 1.5 ns budget with room for pre_n's own edge. L=0.18 because the pair sits
* off beside a written 0 in every write, where 0.15 leaks tens of nA a device at ff_hot
xpre_l bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre_r blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
* equalize, on the pair's diffusion and so of its size; it hands the high bitline's charge to the
* low one as the restore starts
xeq    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ocarina_precharge
