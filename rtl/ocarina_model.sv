// Real-number model of the ocarina-latch macro. The sequencing logic is the RTL itself, and the
// rest of the macro is a timed model whose stage delays and split terms come from a table of
// block runs at one corner. A read's access time is the sum of the stage delays, and its split at
// SAE is dV_det m sag / k + S (t_det - t_lead), so both follow the trim code as the transistors do.
// sag is the read current over the replica cells' mean current while RBL falls to the detector's
// trip, which the plan took as 1 and the block runs measure at about 1.5 to 4.

`timescale 1ns/1ps

module ocarina_model #(
    parameter TABLE = ""
) (
    input  wire         VDD,
    input  wire         VSS,
    input  wire         VDDA,
    input  wire         CLK,
    input  wire         RST_N,
    input  wire         CEN,
    input  wire         WEN,
    input  wire  [3:0]  A,
    input  wire  [15:0] D,
    input  wire  [2:0]  TRIM,
    output logic [15:0] Q,
    output real         access_ns,
    output real         split_mv
);

    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        wl_en;
    logic        rd_en;
    logic        wr_en;
    logic        pre_n;
    logic        q_clr_n;
    logic        sae;

    ocarina_ctrl ctrl (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .SAE(sae),
        .a_q(a_q), .d_q(d_q), .wl_en(wl_en), .rd_en(rd_en), .wr_en(wr_en), .pre_n(pre_n),
        .q_clr_n(q_clr_n)
    );

    ocarina_periphery_model #(.TABLE(TABLE)) periphery (
        .powered(VDD === 1'b1 && VSS === 1'b0 && VDDA === 1'b1),
        .a_q(a_q), .d_q(d_q), .wl_en(wl_en), .rd_en(rd_en), .wr_en(wr_en), .pre_n(pre_n),
        .q_clr_n(q_clr_n), .trim(TRIM), .sae(sae), .q(Q), .access_ns(access_ns),
        .split_mv(split_mv)
    );

endmodule


// Array, row decoder, replica, columns and output latches. The logic's kit cells carry no delay
// in Icarus, so its own delays (CLK to wl_en, CLK to pre_n) are put on its outputs here.
module ocarina_periphery_model #(
    parameter TABLE = ""
) (
    input  wire         powered,
    input  wire  [3:0]  a_q,
    input  wire  [15:0] d_q,
    input  wire         wl_en,
    input  wire         rd_en,
    input  wire         wr_en,
    input  wire         pre_n,
    input  wire         q_clr_n,
    input  wire  [2:0]  trim,
    output logic        sae,
    output logic [15:0] q,
    output real         access_ns,
    output real         split_mv
);

    // Table of one corner
    real clk_to_wl_en_ns;
    real clk_to_pre_off_ns;
    real clk_to_pre_on_ns;
    real wl_en_to_rwl_ns;
    real sae_to_q_ns;
    real pre_on_to_sae_low_ns;
    real write_ns;
    real dv_det_v;
    real load_ratio;
    real slew_v_per_ns;
    real rep_ns  [0:7];
    real det_ns  [0:7];
    real lead_ns [0:7];
    real sag     [0:7];

    // Six offset sigmas at the 12 mV limit; a smaller split reads as unknown.
    localparam real SENSE_MIN_MV = 72.0;

    // Equations
    function automatic real access_time_ns(input integer code);
        return clk_to_wl_en_ns + wl_en_to_rwl_ns + rep_ns[code] + det_ns[code] + sae_to_q_ns;
    endfunction

    function automatic real split_at_sae_mv(input integer code);
        real k;
        k = 8 - code;
        return 1e3 * (dv_det_v * load_ratio * sag[code] / k + slew_v_per_ns * (det_ns[code] - lead_ns[code]));
    endfunction

    // Table reading
    // Every key must be given once; a missing or unknown one stops the run.
    initial begin : read_table
        string path;
        string line;
        string key;
        real value;
        integer file;
        integer found;
        integer code;
        integer status;

        path = TABLE;
        void'($value$plusargs("ocarina_table=%s", path));
        if (path == "")
            $fatal(1, "ocarina_model: no table given (+ocarina_table=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ocarina_model: cannot open table %s", path);

        found = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            status = $sscanf(line, "%s %f", key, value);
            if (status != 2)
                $fatal(1, "ocarina_model: unreadable table line: %s", line);
            found = found + 1;
            if (key == "clk_to_wl_en_ns") clk_to_wl_en_ns = value;
            else if (key == "clk_to_pre_off_ns") clk_to_pre_off_ns = value;
            else if (key == "clk_to_pre_on_ns") clk_to_pre_on_ns = value;
            else if (key == "wl_en_to_rwl_ns") wl_en_to_rwl_ns = value;
            else if (key == "sae_to_q_ns") sae_to_q_ns = value;
            else if (key == "pre_on_to_sae_low_ns") pre_on_to_sae_low_ns = value;
            else if (key == "write_ns") write_ns = value;
            else if (key == "dv_det_v") dv_det_v = value;
            else if (key == "load_ratio") load_ratio = value;
            else if (key == "slew_v_per_ns") slew_v_per_ns = value;
            else if ($sscanf(key, "rep_ns_%d", code) == 1 && code >= 0 && code < 8) rep_ns[code] = value;
            else if ($sscanf(key, "det_ns_%d", code) == 1 && code >= 0 && code < 8) det_ns[code] = value;
            else if ($sscanf(key, "lead_ns_%d", code) == 1 && code >= 0 && code < 8) lead_ns[code] = value;
            else if ($sscanf(key, "sag_%d", code) == 1 && code >= 0 && code < 8) sag[code] = value;
            else $fatal(1, "ocarina_model: unknown table key %s", key);
        end
        $fclose(file);
        if (found != 10 + 4 * 8)
            $fatal(1, "ocarina_model: table %s has %0d entries, not %0d", path, found, 10 + 4 * 8);
    end

    // Logic delays
    logic wl_en_late = 1'b0;
    logic wr_en_late = 1'b0;
    logic pre_n_late = 1'b0;

    always @(wl_en) wl_en_late <= #(clk_to_wl_en_ns) wl_en;
    always @(wr_en) wr_en_late <= #(clk_to_wl_en_ns) wr_en;
    always @(pre_n) pre_n_late <= #(pre_n ? clk_to_pre_off_ns : clk_to_pre_on_ns) pre_n;

    // wl_en rises ahead of pre_n, so precharge is judged against the wordline itself, which rises
    // through the decoder and the lead stages and falls through the decoder alone. The write
    // drivers are left out of the check, because the logic gates wr_en with pre_n, and wr_en_late
    // leads pre_n_late only because each takes its own delay from CLK.
    logic wordline = 1'b0;

    function automatic real wordline_rise_ns();
        real lead;
        lead = 0.0;
        if ($isunknown(trim)) begin
            for (int code = 0; code < 8; code++)
                if (lead_ns[code] > lead)
                    lead = lead_ns[code];
        end else begin
            lead = lead_ns[trim];
        end
        return wl_en_to_rwl_ns + lead;
    endfunction

    always @(wl_en_late) wordline <= #(wl_en_late === 1'b1 ? wordline_rise_ns() : wl_en_to_rwl_ns) wl_en_late;

    // Array
    logic [15:0] memory [0:15];
    integer contentions = 0;

    // A wordline against an open precharge corrupts the word.
    always @(wordline or pre_n_late) begin
        if (wordline && pre_n_late !== 1'b1) begin
            contentions = contentions + 1;
            memory[a_q] = 'x;
        end
    end

    // Write
    // The cell flips write_ns after wl_en; a wordline that falls sooner leaves it unknown.
    integer write_count = 0;

    always @(posedge wl_en_late) begin
        if (wr_en_late === 1'b1 || wr_en === 1'b1) begin : write_access
            integer this_write;
            logic [3:0] row;
            write_count = write_count + 1;
            this_write = write_count;
            row = a_q;
            fork
                begin
                    #(write_ns);
                    if (write_count == this_write)
                        memory[row] = (wl_en_late && wr_en_late && powered) ? d_q : 'x;
                end
            join_none
        end
    end

    // Read through the replica
    // SAE rises when the replica bitline has fallen to the detector's trip and the detector and
    // driver have switched. It falls once precharge has restored the replica bitline.
    integer read_count = 0;

    initial sae = 1'b0;

    always @(posedge wl_en_late) begin
        if (rd_en === 1'b1) begin : read_access
            integer this_read;
            integer code;
            logic [3:0] row;
            real trip_ns;
            read_count = read_count + 1;
            this_read = read_count;
            code = trim;
            row = a_q;
            if ($isunknown(trim)) begin
                q = 'x;
                disable read_access;
            end
            trip_ns = wl_en_to_rwl_ns + rep_ns[code];
            fork
                begin
                    #(trip_ns);
                    if (read_count == this_read && wl_en_late === 1'b1) begin
                        #(det_ns[code]);
                        sense(row, code, sae === 1'b0 && pre_n_late === 1'b1 && powered);
                    end
                end
            join_none
        end
    end

    always @(negedge pre_n_late) begin
        if (sae === 1'b1) begin : sae_reset
            integer this_read;
            this_read = read_count;
            fork
                begin
                    #(pre_on_to_sae_low_ns);
                    if (pre_n_late === 1'b0 && read_count == this_read)
                        sae = 1'b0;
                end
            join_none
        end
    end

    // Sense and output latches
    task automatic sense(input logic [3:0] row, input integer code, input logic ready);
        logic [15:0] word;
        split_mv = split_at_sae_mv(code);
        access_ns = access_time_ns(code);
        word = memory[row];
        if (!ready || split_mv < SENSE_MIN_MV)
            word = 'x;
        sae = 1'b1;
        fork
            begin
                #(sae_to_q_ns);
                if (q_clr_n === 1'b1)
                    q = word;
            end
        join_none
    endtask

    // Reset clears the output latches. The clear is taken as a level, so that a reset held low
    // from time 0 clears Q too; a clear on q_clr_n's edges raced the initial X there and lost.
    initial begin
        q = 'x;
        forever begin
            if (q_clr_n === 1'b0)
                q = 16'h0000;
            else if (q_clr_n !== 1'b1)
                q = 'x;
            @(q_clr_n);
        end
    end

endmodule
