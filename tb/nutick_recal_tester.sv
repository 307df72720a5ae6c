`timescale 1ns/1ps
// nutick_recal_tester: the host of the recal bench (bench code; its counting is product code).
//
// After the power-on calibration it
//   1. writes the 15 user words, row r = {r, ~r, r, ~r} (nibbles), and 0x0FF0 to row 15;
//   2. raises RECAL RECAL_LEAD falls before it presents a write (row 3, new word) and, at the next
//      request, a read (row 5). The logic acts on RECAL at the third fall after it rises, so
//      RECAL_LEAD = 2 puts the READY fall between the two (the read is held across the
//      calibration), 3 holds the write across it, 1 lets both execute before it;
//   3. reads row 15, which a calibration must have overwritten with 0x5555 or 0xAAAA;
//   4. pulls its reset low RST_AT ns after a CLK rise and releases it RST_LEN ns later (both off
//      the clock grid), presenting from the next fall on a write (row 9, new word) and reads of
//      rows 3, 5 and 7, so that the READY fall lands among them and one is held across the
//      calibration that follows the reset;
//   5. waits for READY and reads rows 0..14.
// Requests change at a CLK fall and are held until a rise with READY high executes them; a read
// executed at rise k is compared at rise k+1.
// errors = wrong bits of the reads of user rows (a read whose Q did not change counts 16)
//        + 16 for each lost or wrong write (rows 3 and 9 compared as whole words)
//        + 16 if READY did not fall and rise again after RECAL (recal_seen = 0)
//        + 16 if row 15 did not read back a calibration word
//        + 16 if READY did not fall after the reset pulse (reset_seen = 0).
// RST_N_INT is this tester's reset pulse; the logic sees the external RST_N AND it.

module nutick_recal_tester #(
    parameter integer RECAL_LEAD = 2,
    parameter real    RST_AT     = 3.3,
    parameter real    RST_LEN    = 20.0
) (
    input  wire        CLK,
    input  wire        READY,
    input  wire [15:0] Q,
    input  wire        CE,          // to the core, after the mux
    input  wire        WE,
    input  wire [4:0]  FIRST_CLEAN,
    output reg         HCE,
    output reg         HWE,
    output reg  [3:0]  HA,
    output reg  [15:0] HD,
    output reg         RECAL,
    output reg         RST_N_INT,
    output reg         RDCYC,
    output reg         MWIN,
    output reg         DONE,
    output reg  [15:0] ERRORS
);
    localparam [15:0] NEW3 = 16'h3C5A;
    localparam [15:0] NEW9 = 16'h9A65;

    reg [15:0] exp_cur;
    reg [1:0]  kind_cur;     // 0: user word, bits; 1: whole word (written row); 2: row 15
    reg        pend;
    reg [15:0] pend_exp;
    reg [1:0]  pend_kind;
    reg [3:0]  pend_row;
    reg [15:0] q_before;
    integer    errors, reads, wrong, b, r;
    reg        recal_seen, reset_seen;
    reg        watch_recal, recal_fell, watch_reset;

    function [15:0] user_word(input integer row);
        user_word = {row[3:0], ~row[3:0], row[3:0], ~row[3:0]};
    endfunction

    initial begin
        HCE = 1'b0; HWE = 1'b0; HA = 4'd0; HD = 16'h0000;
        RECAL = 1'b0; RST_N_INT = 1'b1;
        RDCYC = 1'b0; MWIN = 1'b0; DONE = 1'b0; ERRORS = 16'd0;
        exp_cur = 16'h0000; kind_cur = 2'd0;
        pend = 1'b0; pend_exp = 16'h0000; pend_kind = 2'd0; pend_row = 4'd0; q_before = 16'h0000;
        errors = 0; reads = 0;
        recal_seen = 1'b0; reset_seen = 1'b0;
        watch_recal = 1'b0; recal_fell = 1'b0; watch_reset = 1'b0;
    end

    task automatic present(input we, input [3:0] a, input [15:0] d, input [15:0] e,
                           input [1:0] k);
        begin
            @(negedge CLK);
            HCE <= 1'b1; HWE <= we; HA <= a; HD <= d; exp_cur <= e; kind_cur <= k;
        end
    endtask

    task automatic hold;
        begin
            @(posedge CLK);
            while (READY !== 1'b1) @(posedge CLK);
        end
    endtask

    task automatic request(input we, input [3:0] a, input [15:0] d, input [15:0] e,
                           input [1:0] k);
        begin
            present(we, a, d, e, k);
            hold;
        end
    endtask

    // Observer: READY after RECAL and after the reset pulse, and the compare one rise after a read.
    always @(posedge CLK) begin
        RDCYC <= (CE === 1'b1) && (WE === 1'b0);
        MWIN  <= (READY === 1'b1) && (HCE === 1'b1) && (HWE === 1'b0);
        if (watch_recal) begin
            if (READY !== 1'b1) recal_fell = 1'b1;
            else if (recal_fell) recal_seen = 1'b1;
        end
        if (watch_reset && READY !== 1'b1) reset_seen = 1'b1;
        if (pend) begin
            wrong = 0;
            case (pend_kind)
                2'd0: begin
                    for (b = 0; b < 16; b = b + 1)
                        if (Q[b] !== pend_exp[b]) wrong = wrong + 1;
                    if (Q === q_before) wrong = 16;
                end
                2'd1: if (Q !== pend_exp || Q === q_before) wrong = 16;
                2'd2: if (Q !== 16'h5555 && Q !== 16'hAAAA) wrong = 16;
                default: wrong = 16;
            endcase
            if (wrong != 0)
                $display("recal_tester: read of row %0d at %0.3f ns: Q = %h, expected %h",
                         pend_row, $realtime, Q, pend_exp);
            errors = errors + wrong;
            reads  = reads + 1;
            ERRORS <= (errors > 65535) ? 16'hFFFF : errors[15:0];
        end
        pend      <= (READY === 1'b1) && (HCE === 1'b1) && (HWE === 1'b0);
        pend_exp  <= exp_cur;
        pend_kind <= kind_cur;
        pend_row  <= HA;
        q_before  <= Q;
    end

    initial begin
        @(posedge CLK);
        while (READY !== 1'b1) @(posedge CLK);
        // 1. user words and a third word in row 15
        for (r = 0; r < 15; r = r + 1)
            request(1'b1, r[3:0], user_word(r), 16'h0000, 2'd0);
        request(1'b1, 4'd15, 16'h0FF0, 16'h0000, 2'd0);
        // 2. RECAL with a write and a read presented across its edge
        @(negedge CLK);
        HCE <= 1'b0;
        RECAL <= 1'b1;
        watch_recal <= 1'b1;
        repeat (RECAL_LEAD - 1) @(negedge CLK);
        request(1'b1, 4'd3, NEW3, 16'h0000, 2'd0);
        request(1'b0, 4'd5, 16'h0000, user_word(5), 2'd0);
        // wait for the recalibration to end (READY fell and rose), then drop RECAL
        @(negedge CLK);
        HCE <= 1'b0;
        repeat (100) begin
            if (!recal_seen) @(posedge CLK);
        end
        // stop watching here: the reset pulse below starts a calibration of its own, whose READY
        // fall and rise must not count as the recalibration's
        watch_recal <= 1'b0;
        @(negedge CLK);
        RECAL <= 1'b0;
        // 3. row 15 must hold a calibration word
        request(1'b0, 4'd15, 16'h0000, 16'h0000, 2'd2);
        // 4. an off-grid reset pulse with requests across it
        @(negedge CLK);
        HCE <= 1'b0;
        @(posedge CLK);
        #(RST_AT) RST_N_INT = 1'b0;
        watch_reset = 1'b1;
        fork
            #(RST_LEN) RST_N_INT = 1'b1;
            begin
                request(1'b1, 4'd9, NEW9, 16'h0000, 2'd0);
                request(1'b0, 4'd3, 16'h0000, NEW3, 2'd1);
                request(1'b0, 4'd5, 16'h0000, user_word(5), 2'd0);
                request(1'b0, 4'd7, 16'h0000, user_word(7), 2'd0);
            end
        join
        // 5. read back rows 0..14 once READY is high again
        for (r = 0; r < 15; r = r + 1) begin
            if (r == 3)      request(1'b0, 4'd3, 16'h0000, NEW3, 2'd1);
            else if (r == 9) request(1'b0, 4'd9, 16'h0000, NEW9, 2'd1);
            else             request(1'b0, r[3:0], 16'h0000, user_word(r), 2'd0);
        end
        @(negedge CLK);
        HCE <= 1'b0; HWE <= 1'b0;
        @(posedge CLK);
        @(negedge CLK);
        if (!recal_seen) errors = errors + 16;
        if (!reset_seen) errors = errors + 16;
        ERRORS <= (errors > 65535) ? 16'hFFFF : errors[15:0];
        DONE <= 1'b1;
        $display("");
        $display("errors = %0d", errors);
        $display("recal_seen = %0d", recal_seen);
        $display("reset_seen = %0d", reset_seen);
        $display("first_clean_code = %0d", FIRST_CLEAN);
        $display("recal_reads = %0d", reads);
        $display("tester_done_ns = %0.3f", $realtime);
        $fflush();
    end
endmodule
