// Self-checking bench of the sequencing logic inside the macro's model

`timescale 1ns/1ps

module ocarina_logic_tb;

    typedef enum {READ, WRITE, IDLE} access_kind;
    typedef enum {BEFORE_SAE, AFTER_SAE, IN_WRITE, IN_TAIL} reset_point;

    // Macro timing, given by the run script from ocarina/pattern.py
    real period_ns;
    real clock_high_ns;
    real input_delay_ns;
    real reset_release_ns;
    real first_edge_ns;

    // R7: leakage lifts RBL and drops SAE about 5 us into a held clock at ff_hot.
    localparam real HELD_HIGH_NS = 10000.0;
    localparam real LEAKAGE_NS = 5000.0;

    localparam real SETTLE_NS = 0.001;
    localparam real RESET_HOLD_NS = 2.0;
    localparam real IDLE_RESET_NS = 10.0;
    localparam real WAIT_LIMIT_NS = 20.0;
    localparam real TIME_LIMIT_NS = 1.0e6;
    localparam integer MAX_CYCLES = 256;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cen = 1'b1;
    logic        wen = 1'b1;
    logic [3:0]  address = 4'h0;
    logic [15:0] data = 16'h0000;
    logic [2:0]  trim = 3'b100;
    wire  [15:0] q;
    real         access_ns;
    real         split_mv;

    ocarina_model dut (
        .VDD(1'b1), .VSS(1'b0), .VDDA(1'b1), .CLK(clk), .RST_N(rst_n), .CEN(cen), .WEN(wen),
        .A(address), .D(data), .TRIM(trim), .Q(q), .access_ns(access_ns), .split_mv(split_mv)
    );

    // Scoreboard
    logic [15:0] stored [0:15];
    bit          known [0:15];

    integer failures = 0;
    integer checks = 0;
    integer cases = 0;
    integer cycles = 0;
    integer reads = 0;
    integer writes = 0;
    string  case_name = "power-up reset";

    bit monitoring = 1'b0;
    bit q_may_change = 1'b0;
    bit deselected = 1'b0;

    task automatic check(input bit condition, input string message);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns in %s: %s", $realtime, case_name, message);
        end
    endtask

    task automatic start_case(input string name);
        case_name = name;
        cases = cases + 1;
    endtask

    // Edges seen in the current cycle
    integer wl_en_rises = 0;
    integer wr_en_rises = 0;
    integer sae_rises = 0;
    integer toggles = 0;

    always @(posedge dut.wl_en) wl_en_rises = wl_en_rises + 1;
    always @(posedge dut.wr_en) wr_en_rises = wr_en_rises + 1;
    always @(posedge dut.sae) sae_rises = sae_rises + 1;
    always @(dut.wl_en or dut.wr_en or dut.pre_n or dut.rd_en or dut.sae or q) toggles = toggles + 1;

    // SAE timing of normal reads, so that the reset cases land where they mean to
    real last_rise_ns = 0.0;
    real last_fall_ns = 0.0;
    real sae_delay_ns = 0.0;
    real sae_tail_ns = 0.0;

    always @(posedge clk) last_rise_ns = $realtime;
    always @(negedge clk) last_fall_ns = $realtime;
    always @(posedge dut.sae) if (clk === 1'b1) sae_delay_ns = $realtime - last_rise_ns;
    always @(negedge dut.sae) if (clk === 1'b0 && rst_n === 1'b1) sae_tail_ns = $realtime - last_fall_ns;

    // Enables, at every change once the zero-delay logic has settled
    // Icarus 13 misjudges $isunknown on a concatenation of hierarchical nets, so the enables are
    // copied into a variable first.
    always @(dut.wl_en or dut.wr_en or dut.pre_n or dut.rd_en or clk or rst_n) begin : enable_check
        logic [3:0] enables;
        if (monitoring) begin
            #(SETTLE_NS);
            enables = {dut.wl_en, dut.wr_en, dut.pre_n, dut.rd_en};
            check(!$isunknown(enables), $sformatf("an enable is unknown (wl_en, wr_en, pre_n, rd_en %b)", enables));
            if (dut.wl_en === 1'b1 || dut.wr_en === 1'b1)
                check(dut.pre_n === 1'b1, "wl_en or wr_en is high with pre_n low");
            if (rst_n === 1'b0)
                check({dut.wl_en, dut.wr_en, dut.pre_n} === 3'b000, "wl_en, wr_en or pre_n is high in reset");
            if (clk === 1'b0 || deselected)
                check({dut.wl_en, dut.wr_en, dut.pre_n} === 3'b000, "wl_en, wr_en or pre_n is high in idle");
        end
    end

    always @(dut.rd_en) begin
        if (monitoring && clk === 1'b1 && rst_n === 1'b1)
            check(1'b0, "rd_en changed with CLK high");
    end

    // Q moves only in reads, and only to 0 in reset.
    always @(q) begin
        if (monitoring) begin
            check(!$isunknown(q), "Q is unknown");
            if (rst_n === 1'b0)
                check(q === 16'h0000, $sformatf("Q is %h in reset", q));
            else
                check(q_may_change, $sformatf("Q changed to %h outside a read", q));
        end
    end

    // Cycles
    real         next_edge_ns;
    integer      contentions_before;
    logic [15:0] q_before;

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    task automatic wait_for_sae(input logic level, output bit seen);
        seen = 1'b0;
        fork
            begin
                wait (dut.sae === level);
                seen = 1'b1;
            end
            #(WAIT_LIMIT_NS);
        join_any
        disable fork;
    endtask

    task automatic apply(input access_kind kind, input logic [3:0] word, input logic [15:0] value);
        if (kind == IDLE) begin
            cen = 1'b1;
        end else begin
            cen = 1'b0;
            wen = (kind == READ);
            address = word;
            if (kind == WRITE)
                data = value;
        end
    endtask

    task automatic rise(input access_kind kind);
        wait_until(next_edge_ns);
        check(dut.sae === 1'b0, "SAE is still high at the rising edge");
        wl_en_rises = 0;
        wr_en_rises = 0;
        sae_rises = 0;
        toggles = 0;
        contentions_before = dut.periphery.contentions;
        q_before = q;
        q_may_change = (kind == READ);
        deselected = (kind == IDLE);
        cycles = cycles + 1;
        clk = 1'b1;
    endtask

    // The next edge keeps the macro's low time after a stretched high phase.
    task automatic fall();
        clk = 1'b0;
        next_edge_ns = $realtime + period_ns - clock_high_ns;
    endtask

    task automatic expect_read(input logic [3:0] word);
        reads = reads + 1;
        if (known[word])
            check(q === stored[word], $sformatf("word %0d read as %h, stored %h", word, q, stored[word]));
        else
            check(1'b0, $sformatf("word %0d is read before any write", word));
    endtask

    task automatic close_cycle(input access_kind kind, input logic [3:0] word, input logic [15:0] value);
        check(dut.periphery.contentions == contentions_before, "a wordline or write driver met open precharge");
        case (kind)
            READ: begin
                check(wl_en_rises == 1, $sformatf("%0d wl_en pulses in a read", wl_en_rises));
                check(sae_rises == 1, $sformatf("%0d SAE pulses in a read", sae_rises));
                check(wr_en_rises == 0, "wr_en rose in a read");
                expect_read(word);
            end
            WRITE: begin
                writes = writes + 1;
                check(wl_en_rises == 1, $sformatf("%0d wl_en pulses in a write", wl_en_rises));
                check(wr_en_rises == 1, $sformatf("%0d wr_en pulses in a write", wr_en_rises));
                check(sae_rises == 0, "SAE rose in a write");
                check(q === q_before, "Q moved in a write");
                stored[word] = value;
                known[word] = 1'b1;
            end
            IDLE: begin
                check(toggles == 0, $sformatf("%0d enable, SAE or Q changes in a deselected cycle", toggles));
                check(dut.pre_n === 1'b0, "precharge is off in a deselected cycle");
                check(q === q_before, "Q moved in a deselected cycle");
            end
        endcase
        q_may_change = 1'b0;
        deselected = 1'b0;
    endtask

    // The input latches hold what the pins gave at the rising edge.
    logic [3:0]  address_at_edge;
    logic [15:0] data_at_edge;

    task automatic check_latches(input string moment);
        logic [19:0] latched;
        latched = {dut.a_q, dut.d_q};
        check(latched === {address_at_edge, data_at_edge},
              $sformatf("a_q %h and d_q %h %s, pins gave %h and %h", latched[19:16], latched[15:0], moment,
                        address_at_edge, data_at_edge));
    endtask

    task automatic latch_inputs();
        address_at_edge = address;
        data_at_edge = data;
        #(SETTLE_NS);
        check_latches("after the rising edge");
    endtask

    // One cycle at the macro's timing; next inputs follow after_fall_ns after the falling edge.
    task automatic access(input access_kind kind, input logic [3:0] word, input logic [15:0] value,
                          input real after_fall_ns);
        apply(kind, word, value);
        rise(kind);
        latch_inputs();
        #(clock_high_ns - SETTLE_NS);
        fall();
        #(after_fall_ns);
        close_cycle(kind, word, value);
    endtask

    task automatic read(input logic [3:0] word);
        access(READ, word, 16'h0000, input_delay_ns);
    endtask

    task automatic write(input logic [3:0] word, input logic [15:0] value);
        access(WRITE, word, value, input_delay_ns);
    endtask

    task automatic deselect();
        access(IDLE, 4'h0, 16'h0000, input_delay_ns);
    endtask

    // R7: the clock is held high after a read, and SAE falls as leakage lifts RBL.
    task automatic held_read(input logic [3:0] word);
        integer rises_at_leakage;
        apply(READ, word, 16'h0000);
        rise(READ);
        latch_inputs();
        #(LEAKAGE_NS - SETTLE_NS);
        check(dut.sae === 1'b1, "SAE is not high when leakage takes it down");
        check(q === stored[word], "Q does not hold the read word before SAE falls");
        rises_at_leakage = wl_en_rises;
        force dut.periphery.sae = 1'b0;
        #(HELD_HIGH_NS - LEAKAGE_NS);
        check(wl_en_rises == rises_at_leakage, "wl_en rose again after SAE fell with CLK high");
        fall();
        release dut.periphery.sae;
        #(input_delay_ns);
        close_cycle(READ, word, 16'h0000);
    endtask

    // Reset
    task automatic assert_reset();
        rst_n = 1'b0;
        q_may_change = 1'b0;
        #(SETTLE_NS);
        check(q === 16'h0000, "Q is not cleared by reset");
        check({dut.wl_en, dut.wr_en, dut.pre_n} === 3'b000, "an enable is high once reset is asserted");
    endtask

    task automatic release_reset();
        check(q === 16'h0000, "Q is not held at 0 through reset");
        check({dut.wl_en, dut.wr_en, dut.pre_n} === 3'b000, "an enable is high before reset is released");
        rst_n = 1'b1;
    endtask

    task automatic reset_in_idle();
        assert_reset();
        #(IDLE_RESET_NS);
        release_reset();
        next_edge_ns = $realtime + period_ns - clock_high_ns - input_delay_ns;
    endtask

    // The cycle is cut by reset at the given point and ends with reset released and Q at 0.
    task automatic reset_access(input access_kind kind, input logic [3:0] word, input logic [15:0] value,
                                input reset_point point);
        real rise_ns;
        bit seen;
        apply(kind, word, value);
        rise(kind);
        rise_ns = $realtime;
        latch_inputs();
        case (point)
            BEFORE_SAE: begin
                check(sae_delay_ns > 0.0, "no SAE delay was measured in the reads before");
                #(sae_delay_ns / 2.0);
                check(dut.wl_en === 1'b1 && dut.sae === 1'b0, "the read is not between wl_en and SAE");
                assert_reset();
                wait_until(rise_ns + clock_high_ns);
                fall();
                #(RESET_HOLD_NS);
                release_reset();
            end
            AFTER_SAE: begin
                // Reset is released while CLK is still high, where no access may start.
                wait_for_sae(1'b1, seen);
                check(seen, "SAE did not rise");
                assert_reset();
                wait_for_sae(1'b0, seen);
                check(seen && clk === 1'b1, "SAE did not fall in reset with CLK high");
                #(RESET_HOLD_NS);
                release_reset();
                wait_until(rise_ns + clock_high_ns);
                check(wl_en_rises == 1, "wl_en rose after reset was released with CLK high");
                fall();
            end
            IN_WRITE: begin
                #(clock_high_ns / 2.0);
                assert_reset();
                wait_until(rise_ns + clock_high_ns);
                fall();
                #(RESET_HOLD_NS);
                release_reset();
            end
            IN_TAIL: begin
                check(sae_tail_ns > 0.0, "no SAE tail was measured in the reads before");
                wait_until(rise_ns + clock_high_ns);
                expect_read(word);
                fall();
                #(sae_tail_ns / 2.0);
                check(dut.sae === 1'b1, "SAE is already low, so reset is not in the tail");
                assert_reset();
                #(RESET_HOLD_NS);
                release_reset();
            end
        endcase
        wait_until(last_fall_ns + input_delay_ns);
        check(dut.periphery.contentions == contentions_before, "a wordline or write driver met open precharge");
        check(wl_en_rises <= 1, $sformatf("%0d wl_en pulses in a cycle cut by reset", wl_en_rises));
        check(q === 16'h0000, "Q is not 0 after the reset");
        if (kind == WRITE) begin
            stored[word] = value;
            known[word] = 1'b1;
        end
        q_may_change = 1'b0;
        deselected = 1'b0;
    endtask

    // Macro pattern, written by the run script from ocarina/pattern.py
    access_kind  pattern_kind  [0:MAX_CYCLES - 1];
    logic [3:0]  pattern_word  [0:MAX_CYCLES - 1];
    logic [15:0] pattern_value [0:MAX_CYCLES - 1];
    integer      pattern_length = 0;

    task automatic read_pattern();
        string path;
        string line;
        string kind;
        integer word;
        integer value;
        integer file;
        if (!$value$plusargs("cycles=%s", path))
            $fatal(1, "ocarina_logic_tb: no pattern given (+cycles=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ocarina_logic_tb: cannot open pattern %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %d %h", kind, word, value) != 3)
                $fatal(1, "ocarina_logic_tb: unreadable pattern line: %s", line);
            if (pattern_length == MAX_CYCLES)
                $fatal(1, "ocarina_logic_tb: pattern longer than %0d cycles", MAX_CYCLES);
            if (kind == "read") pattern_kind[pattern_length] = READ;
            else if (kind == "write") pattern_kind[pattern_length] = WRITE;
            else if (kind == "idle") pattern_kind[pattern_length] = IDLE;
            else $fatal(1, "ocarina_logic_tb: unknown cycle kind %s", kind);
            pattern_word[pattern_length] = word;
            pattern_value[pattern_length] = value;
            pattern_length = pattern_length + 1;
        end
        $fclose(file);
        if (pattern_length == 0)
            $fatal(1, "ocarina_logic_tb: pattern %s holds no cycle", path);
    endtask

    task automatic read_timing();
        if (!$value$plusargs("period_ns=%f", period_ns)
                || !$value$plusargs("clock_high_ns=%f", clock_high_ns)
                || !$value$plusargs("input_delay_ns=%f", input_delay_ns)
                || !$value$plusargs("reset_release_ns=%f", reset_release_ns)
                || !$value$plusargs("first_edge_ns=%f", first_edge_ns))
            $fatal(1, "ocarina_logic_tb: the macro timing plusargs are incomplete");
    endtask

    // A bench that hangs never reaches its figures.
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "ocarina_logic_tb: still running after %0.0f ns", TIME_LIMIT_NS);
    end

    initial begin
        read_timing();
        read_pattern();

        // Power-up reset
        start_case("power-up reset");
        apply(pattern_kind[0], pattern_word[0], pattern_value[0]);
        #(reset_release_ns);
        check(q === 16'h0000, "Q is not cleared by the power-up reset");
        check({dut.wl_en, dut.wr_en, dut.pre_n} === 3'b000, "an enable is high in the power-up reset");
        monitoring = 1'b1;
        rst_n = 1'b1;
        next_edge_ns = first_edge_ns;

        // Macro pattern
        start_case("macro pattern");
        for (int index = 0; index < pattern_length; index++)
            access(pattern_kind[index], pattern_word[index], pattern_value[index], input_delay_ns);

        start_case("back-to-back reads of one word");
        read(4'd2);
        read(4'd3);
        read(4'd3);

        start_case("write then read of one word");
        write(4'd3, 16'h3c5a);
        read(4'd3);

        // R5
        start_case("deselect after a write");
        read(4'd4);
        write(4'd5, 16'h0ff0);
        deselect();
        read(4'd5);

        start_case("deselect after a write, CEN raised at the falling edge");
        read(4'd4);
        access(WRITE, 4'd6, 16'hf00f, 0.0);
        access(IDLE, 4'h0, 16'h0000, 0.0);
        read(4'd6);

        // The latches must stay closed while CLK is high, so pins that move then change nothing.
        start_case("inputs moving while CLK is high");
        read(4'd1);
        apply(WRITE, 4'd9, 16'h6a95);
        rise(WRITE);
        latch_inputs();
        #(clock_high_ns / 2.0);
        apply(READ, 4'd6, 16'h0000);
        cen = 1'b1;
        data = 16'h956a;
        #(SETTLE_NS);
        check_latches("after the pins moved with CLK high");
        #(clock_high_ns / 2.0 - 2.0 * SETTLE_NS);
        fall();
        #(input_delay_ns);
        close_cycle(WRITE, 4'd9, 16'h6a95);
        read(4'd9);
        read(4'd6);
        apply(IDLE, 4'h0, 16'h0000);
        rise(IDLE);
        latch_inputs();
        #(clock_high_ns / 2.0);
        apply(WRITE, 4'd6, 16'h0000);
        #(clock_high_ns / 2.0 - SETTLE_NS);
        fall();
        #(input_delay_ns);
        close_cycle(IDLE, 4'h0, 16'h0000);
        read(4'd6);

        start_case("clock held high after a read");
        read(4'd4);
        held_read(4'd7);
        read(4'd8);
        read(4'd7);

        // R1: reset in every state
        start_case("reset in idle");
        read(4'd9);
        reset_in_idle();
        read(4'd9);

        start_case("reset with CLK high before SAE");
        reset_access(READ, 4'd10, 16'h0000, BEFORE_SAE);
        read(4'd10);

        start_case("reset after SAE, released with CLK high");
        reset_access(READ, 4'd11, 16'h0000, AFTER_SAE);
        read(4'd11);

        start_case("reset in a write");
        read(4'd12);
        reset_access(WRITE, 4'd13, 16'h1234, IN_WRITE);
        read(4'd13);

        start_case("reset in the delay-chain tail after CLK falls");
        reset_access(READ, 4'd14, 16'h0000, IN_TAIL);
        read(4'd14);

        check(dut.periphery.contentions == 0,
              $sformatf("%0d contentions of a wordline or write driver with precharge", dut.periphery.contentions));

        $display("bench_failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("cycles = %0d", cycles);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("checks = %0d", checks);
        $display("logic bench finished");
        $finish;
    end

endmodule
