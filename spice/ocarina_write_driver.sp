* ocarina_write_driver: NMOS bitline pull-downs

.subckt ocarina_write_driver bl blb wr_en d vdd vss
* data complement; the pull-up is off while idle with d high, so L=0.25 (d is set up a phase ahead)
xinv_p d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bl side, pulled low to write a 0; 1.77 um sinks the cell pull-up at 100 mV at fs_hot and
* takes the bitline there in 0.38 ns (ocarina.sizing)
xen_l bl   wr_en mid_l vss sky130_fd_pr__nfet_01v8 w=1.77 l=0.15 ad=0.513 as=0.513 pd=4.12 ps=4.12
xd_l  mid_l d_n  vss   vss sky130_fd_pr__nfet_01v8 w=1.77 l=0.15 ad=0.513 as=0.513 pd=4.12 ps=4.12

* blb side, pulled low to write a 1
xen_r blb  wr_en mid_r vss sky130_fd_pr__nfet_01v8 w=1.77 l=0.15 ad=0.513 as=0.513 pd=4.12 ps=4.12
xd_r  mid_r d    vss   vss sky130_fd_pr__nfet_01v8 w=1.77 l=0.15 ad=0.513 as=0.513 pd=4.12 ps=4.12
.ends ocarina_write_driver
