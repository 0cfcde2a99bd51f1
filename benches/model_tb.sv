// Model bench: two writes and two reads at every trim code, with CLK to Q taken from the model's Q.

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real HIGH_NS = 25.0;
    localparam real INPUT_DELAY_NS = 5.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cen = 1'b1;
    logic        wen = 1'b1;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [2:0]  trim = 3'b100;
    logic [15:0] q;
    real         access_ns;
    real         split_mv;

    ocarina_model dut (
        .VDD(1'b1), .VSS(1'b0), .VDDA(1'b1), .CLK(clk), .RST_N(rst_n), .CEN(cen), .WEN(wen),
        .A(a), .D(d), .TRIM(trim), .Q(q), .access_ns(access_ns), .split_mv(split_mv)
    );

    // Q's last change
    realtime q_changed = 0;
    always @(q) q_changed = $realtime;

    // One clock cycle from the rising edge, after the inputs have settled for 20 ns. The inputs
    // of the next cycle follow the falling edge.
    task automatic cycle(output realtime rising);
        #(PERIOD_NS - HIGH_NS - INPUT_DELAY_NS);
        clk = 1'b1;
        rising = $realtime;
        #(HIGH_NS);
        clk = 1'b0;
        #(INPUT_DELAY_NS - 1.0);
    endtask

    task automatic write_word(input logic [3:0] word, input logic [15:0] data);
        realtime rising;
        cen = 1'b0;
        wen = 1'b0;
        a = word;
        d = data;
        cycle(rising);
        #1.0;
    endtask

    // Q is sampled just before the next inputs are applied.
    task automatic read_word(input integer code, input logic [3:0] word, input logic [15:0] expected);
        realtime rising;
        realtime change;
        cen = 1'b0;
        wen = 1'b1;
        a = word;
        cycle(rising);
        change = q_changed > rising ? q_changed - rising : -1.0;
        $display("read code=%0d word=%0d clk_ns=%0.4f q_after_ns=%0.4f q=%h expected=%h access_ns=%0.4f split_mv=%0.3f",
                 code, word, rising, change, q, expected, access_ns, split_mv);
        #1.0;
    endtask

    // Words 2c and 2c+1 hold a pattern and its inverse, so the second read of a code changes
    // every bit of Q.
    initial begin : run
        logic [15:0] pattern;
        #1.0;
        rst_n = 1'b0;
        #(2 * PERIOD_NS - 1.0);
        rst_n = 1'b1;
        #(INPUT_DELAY_NS);
        for (int code = 0; code < 8; code++) begin
            trim = code[2:0];
            pattern = 16'h5555 ^ {4{code[3:0]}};
            write_word(2 * code, pattern);
            write_word(2 * code + 1, ~pattern);
            read_word(code, 2 * code, pattern);
            read_word(code, 2 * code + 1, ~pattern);
        end
        $display("done reads=16 contentions=%0d", dut.periphery.contentions);
        $finish;
    end

endmodule
