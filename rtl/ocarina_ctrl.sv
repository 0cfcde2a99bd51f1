// Sequencing logic of the ocarina-latch macro. A rising CLK with the latched chip enable active
// turns precharge off and raises wl_en, in a write only once wr_en is up. In a read, SAE from the
// replica sets a done flop that drops wl_en, and the flop clears while CLK is low. Precharge comes
// back only after a delay chain has seen act fall, and the input latches stay closed until then.

module ocarina_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        SAE,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        wl_en,
    output logic        rd_en,
    output logic        wr_en,
    output logic        pre_n,
    output logic        q_clr_n
);

    (* keep *) logic act;
    (* keep *) logic act_chain;
    (* keep *) logic act_dly;
    logic gate_n;
    logic sel;
    logic rd;
    logic done;
    logic read_stop_n;
    logic access_go;
    logic pre_n_int;
    logic wr_en_int;
    logic wr_request;
    logic rd_en_int;

    // Input latches
    // The gate drives 22 latches and about 20 fF of route. It is an or2_2, named so that synthesis
    // keeps it: an or2_1 closed the latches too late for the 1 ns input hold in the flow's timing,
    // and an or2_4's own load cost energy in every cycle.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__or2_2 latch_gate (.A(CLK), .B(act_dly), .X(gate_n));

    // CEN is inverted ahead of its latch so that reset, which clears every latch, clears sel.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlrtn_1 sel_latch (.D(~CEN), .GATE_N(gate_n), .RESET_B(RST_N), .Q(sel));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlrtn_1 rd_latch (.D(WEN), .GATE_N(gate_n), .RESET_B(RST_N), .Q(rd));

    for (genvar i = 0; i < 4; i++) begin : address_latch
        (* keep, dont_touch = "true" *)
        sky130_fd_sc_hd__dlrtn_1 latch (.D(A[i]), .GATE_N(gate_n), .RESET_B(RST_N), .Q(a_q[i]));
    end

    for (genvar i = 0; i < 16; i++) begin : data_latch
        (* keep, dont_touch = "true" *)
        sky130_fd_sc_hd__dlrtn_1 latch (.D(D[i]), .GATE_N(gate_n), .RESET_B(RST_N), .Q(d_q[i]));
    end

    // Access and its delayed copy
    assign act = CLK & sel;

    // Precharge must stay off until the wordline and write drivers are off, so this chain is
    // the guard and must never be optimised away. Two clkdlybuf4s50_1, each about 0.85 ns
    // falling at ss_cold with the cells' own parasitics, bring the precharge back 0.59 to 1.34 ns
    // after the last wordline or write driver turns off (macro bench), and early enough in the
    // least CLK low for the bitlines and latch nodes to recover before the next edge; with a
    // third cell a read after an opposite read failed at ss_cold. dlygate4sd3_1 has the same
    // delay, but its 0.42/0.5 hvt pull-ups fall in a model bin with negative ss parameters, where
    // each cell leaked 38 nA at ss -20 C.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_0 (.A(act), .X(act_chain));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay_1 (.A(act_chain), .X(act_dly));

    // Read done flop
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dfrtp_1 done_flop (.CLK(SAE), .D(1'b1), .RESET_B(CLK), .Q(done));

    assign read_stop_n = ~(rd & done);

    // Wordline enable
    // The CLK pin drives this gate directly, so no clock buffer sits in the read access path. In
    // a write the wordline waits for wr_en, so the driven bitline is already falling when the
    // cell opens. A wordline that rose with wr_en let the cell pull the undriven bitline down by
    // 670 mV at tt before it flipped, and restoring that charge in all 16 columns took about
    // 0.9 pJ of every write.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__or2_1 access_go_gate (.A(rd), .B(wr_en), .X(access_go));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__and4_2 wordline_gate (.A(CLK), .B(sel), .C(read_stop_n), .D(access_go), .X(wl_en));

    // Other enables
    assign pre_n_int = act | act_dly;
    assign wr_request = CLK & sel & ~rd;

    // Write drivers start only once pre_n itself is high. Taken from CLK alone, wr_en rose just
    // 80 ps after pre_n at tt, with the precharge still partly on against the drivers.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__and2_1 write_gate (.A(pre_n), .B(wr_request), .X(wr_en_int));
    assign rd_en_int = sel & rd;

    // Output drivers
    // pre_n and wr_en each carry about 90 to 140 fF of the 16 columns' gates. A buf_4 drives
    // either: pre_n still turns the precharge off well ahead of the wordline, and in a write the
    // wordline waits for wr_en, so its edge sets no margin. A buf_8's own load added about
    // 0.1 pJ a cycle.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_4 pre_n_driver (.A(pre_n_int), .X(pre_n));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_4 wr_en_driver (.A(wr_en_int), .X(wr_en));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_2 rd_en_driver (.A(rd_en_int), .X(rd_en));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_2 q_clr_n_driver (.A(RST_N), .X(q_clr_n));

endmodule
