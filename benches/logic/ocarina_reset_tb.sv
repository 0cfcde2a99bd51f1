// Reset test: every output of the macro and of its logic is known after reset

`timescale 1ns/1ps

module ocarina_reset_tb;

    localparam integer OUTPUTS = 41;
    localparam real STEP_NS = 20.0;

    // At power-up the pins need not be driven yet, so reset alone must define every output.
    logic        clk = 1'bx;
    logic        rst_n = 1'b0;
    logic        cen = 1'bx;
    logic        wen = 1'bx;
    logic [3:0]  address = 4'hx;
    logic [15:0] data = 16'hxxxx;
    logic [2:0]  trim = 3'bxxx;
    wire  [15:0] q;
    real         access_ns;
    real         split_mv;

    ocarina_model dut (
        .VDD(1'b1), .VSS(1'b0), .VDDA(1'b1), .CLK(clk), .RST_N(rst_n), .CEN(cen), .WEN(wen),
        .A(address), .D(data), .TRIM(trim), .Q(q), .access_ns(access_ns), .split_mv(split_mv)
    );

    string names [0:OUTPUTS - 1];
    bit    unknown [0:OUTPUTS - 1];
    integer checkpoints = 0;

    initial begin
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            names[bit_index] = $sformatf("Q[%0d]", bit_index);
            names[16 + bit_index] = $sformatf("d_q[%0d]", bit_index);
        end
        for (int bit_index = 0; bit_index < 4; bit_index++)
            names[32 + bit_index] = $sformatf("a_q[%0d]", bit_index);
        names[36] = "wl_en";
        names[37] = "rd_en";
        names[38] = "wr_en";
        names[39] = "pre_n";
        names[40] = "q_clr_n";
    end

    task automatic sample(input string point);
        logic [OUTPUTS - 1:0] outputs;
        outputs = {dut.q_clr_n, dut.pre_n, dut.wr_en, dut.rd_en, dut.wl_en, dut.a_q, dut.d_q, q};
        checkpoints = checkpoints + 1;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown[index] = 1'b1;
                $display("FAIL %s is %b with %s", names[index], outputs[index], point);
            end
        end
    endtask

    initial begin
        integer count;

        #(STEP_NS);
        sample("reset low and every other input unknown");

        clk = 1'b1;
        #(STEP_NS);
        sample("reset low, CLK high and the other inputs unknown");

        clk = 1'b0;
        #(STEP_NS);
        sample("reset low, CLK low and the other inputs unknown");

        // Release needs CLK low and CEN high. A, D and WEN are driven too, because the input
        // latches are transparent while CLK is low and pass an unknown pin to a_q and d_q.
        cen = 1'b1;
        wen = 1'b1;
        address = 4'h0;
        data = 16'h0000;
        trim = 3'b100;
        #(STEP_NS);
        rst_n = 1'b1;
        #(STEP_NS);
        sample("reset released, CLK low, CEN high and the other inputs held");

        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            count = count + unknown[index];
        $display("reset_unknown_outputs = %0d", count);
        $display("reset_outputs = %0d", OUTPUTS);
        $display("reset_checkpoints = %0d", checkpoints);
        $display("reset test finished");
        $finish;
    end

endmodule
