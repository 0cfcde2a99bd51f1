* ocarina_precharge: bitline precharge and equalize

.subckt ocarina_precharge bl blb pre_n vdd
* precharge pair, 1.26 um to restore a written bitline of 42 fF to vdd - 50 mV within 1.5 ns of
* pre_n falling at ss_cold and sf_cold; L=0.18 because the pair is off beside a written 0 in every
* write, where 0.15 would leak tens of nA a device at ff_hot
xpre_l bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpre_r blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
* equalize, on the pair's diffusion and so of its size; it shares the high bitline's charge with
* the low one at the start of the restore
xeq    bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends ocarina_precharge
