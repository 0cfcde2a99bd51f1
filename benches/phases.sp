* phases: the whole macro with CLK at its least high and low times, writes and reads of opposite data
.include ../spice/ocarina_sram16x16.sp
.include ../build/flow/ocarina_ctrl.spice
.include phases_stimulus.inc

* The macro's blocks at the top level, as in the macro bench, so that the column nodes are one
* instance deep
.include ../build/bench/macro_top.inc
.param vdd=1.8 vdda=1.8 trim_code=4

* supplies; the macro ramps up while RST_N is low, the bench supply is steady
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})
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

* trim code, static
vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_src 0 {vdd*floor(trim_code/4)}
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

.save v(clk) v(pre_n) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcol0.bl) v(xcol0.blb) v(xcol1.bl) v(xcol1.blb) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb) v(xcol4.bl) v(xcol4.blb) v(xcol5.bl) v(xcol5.blb) v(xcol6.bl) v(xcol6.blb) v(xcol7.bl) v(xcol7.blb) v(xcol8.bl) v(xcol8.blb) v(xcol9.bl) v(xcol9.blb) v(xcol10.bl) v(xcol10.blb) v(xcol11.bl) v(xcol11.blb) v(xcol12.bl) v(xcol12.blb) v(xcol13.bl) v(xcol13.blb) v(xcol14.bl) v(xcol14.blb) v(xcol15.bl) v(xcol15.blb)

* The 100 ps edges are PWL corners, so every one is a breakpoint and the bitlines are solved at
* each clock edge whatever the step limit.
.options bypass=1
.tran 1n {t_stop} 0 10n

.control
run
let clk = v(clk)
let pre_n = v(pre_n)
let sae = v(sae)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
let bl0 = v(xcol0.bl)
let blb0 = v(xcol0.blb)
let bl1 = v(xcol1.bl)
let blb1 = v(xcol1.blb)
let bl2 = v(xcol2.bl)
let blb2 = v(xcol2.blb)
let bl3 = v(xcol3.bl)
let blb3 = v(xcol3.blb)
let bl4 = v(xcol4.bl)
let blb4 = v(xcol4.blb)
let bl5 = v(xcol5.bl)
let blb5 = v(xcol5.blb)
let bl6 = v(xcol6.bl)
let blb6 = v(xcol6.blb)
let bl7 = v(xcol7.bl)
let blb7 = v(xcol7.blb)
let bl8 = v(xcol8.bl)
let blb8 = v(xcol8.blb)
let bl9 = v(xcol9.bl)
let blb9 = v(xcol9.blb)
let bl10 = v(xcol10.bl)
let blb10 = v(xcol10.blb)
let bl11 = v(xcol11.bl)
let blb11 = v(xcol11.blb)
let bl12 = v(xcol12.bl)
let blb12 = v(xcol12.blb)
let bl13 = v(xcol13.bl)
let blb13 = v(xcol13.blb)
let bl14 = v(xcol14.bl)
let blb14 = v(xcol14.blb)
let bl15 = v(xcol15.bl)
let blb15 = v(xcol15.blb)
write phases.raw clk pre_n sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15

* batch mode would run the analysis again after this block
quit
.endc
.end
