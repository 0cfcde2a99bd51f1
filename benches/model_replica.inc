* model bench, replica block run: replica, row decoder and one column at every trim code

* block supplies, ramped with precharge on; bench supplies steady
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})
vbench vbench 0 {vdd}
vprobe probe_vdd 0 {vdd}

* inputs through kit buffers on the bench supply; pre_n and wr_en get the logic's own drivers
xin_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xin_pre_n pre_n_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
xin_rd_en rd_en_src 0 0 vbench vbench rd_en sky130_fd_sc_hd__buf_2
xin_write write_src 0 0 vbench vbench write sky130_fd_sc_hd__buf_2
xin_d d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
xin_q_clr_n q_clr_n_src 0 0 vbench vbench q_clr_n sky130_fd_sc_hd__buf_2
xin_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xin_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xin_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xin_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xin_trim0 trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xin_trim1 trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xin_trim2 trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2

* Reads end as in the logic, with sae setting a done flop that drops wl_en and a low clock
* clearing it, and the write drivers start only once pre_n is high.
xdone sae vbench clk 0 0 vbench vbench done sky130_fd_sc_hd__dfrtp_1
xstop rd_en done 0 0 vbench vbench read_stop_n sky130_fd_sc_hd__nand2_1
xwl_en clk vbench read_stop_n 0 0 vbench vbench wl_en sky130_fd_sc_hd__and3_2
xwr_gate clk pre_n write 0 0 vbench vbench wr_en_int sky130_fd_sc_hd__and3_1
xwr_en wr_en_int 0 0 vbench vbench wr_en sky130_fd_sc_hd__buf_4

* blocks
xdec a0 a1 a2 a3 wl_en rd_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rsel stop_n vdd 0 ocarina_rowdec
xrep rsel pre_n rd_en trim0 trim1 trim2 sae stop_n iso vdd vdda 0 ocarina_replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d iso sae q_clr_n q vdd vdda 0 ocarina_column

* The other 15 columns, as in the replica bench: their gates lumped into wide devices and their
* wiring from the extracted column (a column carries 2.53 fF of sae, 1.26 fF of iso, 1.21 fF of
* a wordline, 1.10 fF of pre_n and 1.09 fF of wr_en), plus the macro's own 3 fF on the control
* lines.
xiso_lump vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.6 as=14.6 pd=101.38 ps=101.38
xsae_dout_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
xsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsae_dout_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
csae sae 0 37.9f
ciso iso 0 18.9f
xwl5_low 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl5_high vdda wl5 vdda 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl5 wl5 0 18.2f
xwl6_low 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl6_high vdda wl6 vdda 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl6 wl6 0 18.2f
xpre_lump vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38
cpre pre_n 0 19.5f
xwr_lump 0 wr_en 0 0 sky130_fd_pr__nfet_01v8 w=53.1 l=0.15 ad=15.4 as=15.4 pd=106.8 ps=106.8
cwr wr_en 0 19.3f
cwl_en wl_en 0 3f

* Q load, a flip-flop D pin and 10 fF of route, as in the macro bench
xqload 0 q 0 0 vbench vbench qff sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

* A copy of the detector on a steady supply, swept down slowly while the blocks power up, gives
* its trip point.
vprobe_in probe_in 0 pwl(0 {vdd} 10n {vdd} 70n 0)
xprobe probe_in probe_out probe_vdd 0 ocarina_rbl_detector

* A cell on its own, its wordline and both bitlines held at the supply, gives the read current.
* Its wordline rises only after the ramp, so that the seeded cell has settled.
vread_wl read_wl 0 pwl(0 0 60n 0 60.1n {vdd})
vread_bl vdd read_bl 0
xread_cell read_bl vdd read_wl vdda 0 ocarina_bitcell

.save v(clk) v(wl_en) v(pre_n) v(sae) v(q) v(wl5) v(wl6) v(xrep.rwl) v(xrep.rbl) v(xcol.bl) v(xcol.blb) v(probe_in) v(probe_out) i(vread_bl) v(cell_q) v(cell_qb) v(read_q)

* the replica bench's solver settings
.option method=gear trtol=1

.control
tran 1n $&t_stop
let rwl = v(xrep.rwl)
let rbl = v(xrep.rbl)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let read_current = i(vread_bl)
write model_replica.raw clk wl_en pre_n sae q wl5 wl6 rwl rbl bl blb probe_in probe_out read_current cell_q cell_qb read_q
quit
.endc
