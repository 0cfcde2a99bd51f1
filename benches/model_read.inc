* model bench, transistor read: the whole macro at the default code, power-up to one read

* The macro's blocks at the top level, as in the macro bench (build/bench/macro_top.inc), are put
* ahead of this text by the bench script.

* supplies; the macro ramps up while RST_N is low, the bench supply is steady
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})
vbench vbench 0 {vdd}

* inputs through kit buffers on the bench supply, as in the macro bench
xin_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xin_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xin_cen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xin_wen wen_src 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xin_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xin_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xin_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xin_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xin_d0 d0_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xin_d1 d1_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xin_d2 d2_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xin_d3 d3_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xin_d4 d4_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xin_d5 d5_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xin_d6 d6_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xin_d7 d7_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xin_d8 d8_src 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xin_d9 d9_src 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xin_d10 d10_src 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xin_d11 d11_src 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xin_d12 d12_src 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xin_d13 d13_src 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xin_d14 d14_src 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xin_d15 d15_src 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2

* default trim code, 3'b100
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 {vdd}
xin_trim0 trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xin_trim1 trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xin_trim2 trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2

* Q loads, a flip-flop D pin and 10 fF of route each
xload0 0 q0 0 0 vbench vbench qff0 sky130_fd_sc_hd__dfxtp_1
cq0 q0 0 10f
xload1 0 q1 0 0 vbench vbench qff1 sky130_fd_sc_hd__dfxtp_1
cq1 q1 0 10f
xload2 0 q2 0 0 vbench vbench qff2 sky130_fd_sc_hd__dfxtp_1
cq2 q2 0 10f
xload3 0 q3 0 0 vbench vbench qff3 sky130_fd_sc_hd__dfxtp_1
cq3 q3 0 10f
xload4 0 q4 0 0 vbench vbench qff4 sky130_fd_sc_hd__dfxtp_1
cq4 q4 0 10f
xload5 0 q5 0 0 vbench vbench qff5 sky130_fd_sc_hd__dfxtp_1
cq5 q5 0 10f
xload6 0 q6 0 0 vbench vbench qff6 sky130_fd_sc_hd__dfxtp_1
cq6 q6 0 10f
xload7 0 q7 0 0 vbench vbench qff7 sky130_fd_sc_hd__dfxtp_1
cq7 q7 0 10f
xload8 0 q8 0 0 vbench vbench qff8 sky130_fd_sc_hd__dfxtp_1
cq8 q8 0 10f
xload9 0 q9 0 0 vbench vbench qff9 sky130_fd_sc_hd__dfxtp_1
cq9 q9 0 10f
xload10 0 q10 0 0 vbench vbench qff10 sky130_fd_sc_hd__dfxtp_1
cq10 q10 0 10f
xload11 0 q11 0 0 vbench vbench qff11 sky130_fd_sc_hd__dfxtp_1
cq11 q11 0 10f
xload12 0 q12 0 0 vbench vbench qff12 sky130_fd_sc_hd__dfxtp_1
cq12 q12 0 10f
xload13 0 q13 0 0 vbench vbench qff13 sky130_fd_sc_hd__dfxtp_1
cq13 q13 0 10f
xload14 0 q14 0 0 vbench vbench qff14 sky130_fd_sc_hd__dfxtp_1
cq14 q14 0 10f
xload15 0 q15 0 0 vbench vbench qff15 sky130_fd_sc_hd__dfxtp_1
cq15 q15 0 10f

.save v(clk) v(wl_en) v(sae) v(xrep.rwl) v(xrep.rbl) v(wl5) v(wl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* The block runs' solver settings, so that the comparison is of the model and not of the step
* control. The macro bench's looser settings put this read 55 ps late at tt. Device bypass moved
* it by under 1 ps and saves a tenth of the run.
.option method=gear trtol=1
.options bypass=1

.control
tran 1n $&t_stop
let rwl = v(xrep.rwl)
let rbl = v(xrep.rbl)
write model_read.raw clk wl_en sae rwl rbl wl5 wl10 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
quit
.endc
