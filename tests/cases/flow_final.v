module ocarina_ctrl (CLK,
    SAE,
    pre_n,
    A,
    a_q);
 input CLK;
 input SAE;
 output pre_n;
 input [1:0] A;
 output [1:0] a_q;

 wire act;
 wire \act_chain[0] ;
 wire \act_chain[1] ;
 wire act_dly;
 wire gate_n;
 wire sel;

 sky130_fd_sc_hd__and2_1 _3_ (.A(sel),
    .B(CLK),
    .X(act));
 sky130_fd_sc_hd__dlrtn_1 \address_latch[0].latch  (.D(A[0]),
    .GATE_N(gate_n),
    .RESET_B(SAE),
    .Q(a_q[0]));
 sky130_fd_sc_hd__dlrtn_1 \address_latch[1].latch  (.D(A[1]),
    .GATE_N(gate_n),
    .RESET_B(SAE),
    .Q(a_q[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 delay_0 (.A(act),
    .X(\act_chain[0] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 delay_1 (.A(\act_chain[0] ),
    .X(\act_chain[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 delay_2 (.A(\act_chain[1] ),
    .X(act_dly));
 sky130_fd_sc_hd__or2_4 latch_gate (.A(CLK),
    .B(act_dly),
    .X(gate_n));
 sky130_fd_sc_hd__buf_8 pre_n_driver (.A(act_dly),
    .X(pre_n));
 sky130_fd_sc_hd__conb_1 _8_ (.HI(sel));
endmodule
