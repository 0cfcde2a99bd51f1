* model bench, logic block run: the routed logic into the row decoder and the macro's loads

vvdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}

* inputs through kit buffers on the bench supply
xin_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xin_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xin_cen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xin_wen wen_src 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xin_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xin_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xin_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xin_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2

* Data inputs and SAE are held low. No read ends at SAE here, so wl_en falls with the clock,
* which leaves its rising edge and both edges of pre_n as they are in the macro.
xctrl clk rst_n cen wen a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 wl_en rd_en wr_en pre_n q_clr_n vdd 0 ocarina_ctrl
xdec aq0 aq1 aq2 aq3 wl_en rd_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rsel vdd vdd 0 ocarina_rowdec

* Loads of the 16 columns and the replica on the logic's outputs: gates lumped into wide devices,
* the replica's own gates and the extracted column's wiring (1.10 fF of pre_n and 1.09 fF of
* wr_en a column), plus the macro's 3 fF on each control line. The wordlines, data and clear
* lines are left unloaded, because no delay taken here passes through them.
xpre_lump_p vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=21.42 l=0.15 ad=6.212 as=6.212 pd=43.42 ps=43.42
xpre_lump_n 0 pre_n 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
cpre pre_n 0 20.6f
xwr_lump_n 0 wr_en 0 0 sky130_fd_pr__nfet_01v8 w=56.64 l=0.15 ad=16.426 as=16.426 pd=113.86 ps=113.86
cwr wr_en 0 20.4f
xrd_lump_p vdd rd_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrd_lump_n 0 rd_en 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrsel_lump_p vdd rsel vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xrsel_lump_n 0 rsel 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
cwl_en wl_en 0 3f

.save v(clk) v(wl_en) v(pre_n)

.option method=gear trtol=1

.control
tran 1n $&t_stop
write model_logic.raw clk wl_en pre_n
quit
.endc
