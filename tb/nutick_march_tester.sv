`timescale 1ns/1ps
// nutick_march_tester: the host of the march bench (bench code; its counting is product code and
// has its own tests in the logic bench).
//
// It waits for READY, then, over rows 0..ROWS-1 (ROWS = 16, the whole array, unless a bench sets
// fewer: the weak-column bench marches a few rows only, to stay short),
//   pass 1: writes rows 0..ROWS-1 (0x5555 on even rows, 0xAAAA on odd rows), reads rows 0..ROWS-1;
//   pass 2: writes the inverse to rows 0..ROWS-1, reads rows ROWS-1..0.
// Pass 2 reads downwards so that every read expects the complement of the read before it (the
// last row of pass 1 and the same row of pass 2 differ, where rows ROWS-1 and 0 would not, for an
// even ROWS), and the first read (0x5555) differs from the calibration's last read (0xAAAA): a
// read that never fires leaves Q unchanged and shows as wrong.
//
// Requests change at a CLK fall (half a cycle of set-up to the rise) and are held until a rise at
// which READY is high executes them. Each read executed at rise k is compared at rise k+1: its
// wrong bits are the bits of Q that differ from the expected word (an unknown bit is wrong); a read
// whose Q did not change from its value at rise k counts 16 wrong bits.
//
// RDCYC is high for the cycle (rise to rise) in which the core executes any read, calibration or
// march: one SAE pulse is expected in it. MWIN is high for the cycles of march reads.

module nutick_march_tester #(
    parameter integer ROWS = 16     // rows marched, 1..16, from row 0 up
) (
    input  wire        CLK,
    input  wire        READY,
    input  wire [15:0] Q,
    input  wire        CE,          // to the core, after the mux
    input  wire        WE,
    input  wire [4:0]  FIRST_CLEAN,
    input  wire        CAL_FAIL,
    input  wire [3:0]  CODE,
    output reg         HCE,
    output reg         HWE,
    output reg  [3:0]  HA,
    output reg  [15:0] HD,
    output reg         RDCYC,
    output reg         MWIN,
    output reg         DONE,
    output reg  [15:0] ERRORS
);
    reg [15:0] exp_cur;      // expected word of the request presented now
    reg        pend;         // a march read was executed at the last rise
    reg [15:0] pend_exp;
    reg [15:0] q_before;     // Q at the rise that executed that read
    integer    errors;
    integer    reads;
    integer    r, pass;
    integer    wrong, b;

    initial begin
        if (ROWS < 1 || ROWS > 16) begin
            $display("");
            $display("nutick_march_tester: ROWS = %0d is not 1..16", ROWS);
            $finish;
        end
        HCE = 1'b0; HWE = 1'b0; HA = 4'd0; HD = 16'h0000;
        RDCYC = 1'b0; MWIN = 1'b0; DONE = 1'b0; ERRORS = 16'd0;
        exp_cur = 16'h0000; pend = 1'b0; pend_exp = 16'h0000; q_before = 16'h0000;
        errors = 0; reads = 0;
    end

    function [15:0] pattern(input integer row, input integer inv);
        pattern = ((row % 2) == 0) ? 16'h5555 : 16'hAAAA;
        if (inv) pattern = ~pattern;
    endfunction

    // Present one request at a fall and hold it until a rise with READY high executes it.
    task automatic request(input we, input [3:0] a, input [15:0] d, input [15:0] e);
        begin
            @(negedge CLK);
            HCE <= 1'b1; HWE <= we; HA <= a; HD <= d; exp_cur <= e;
            @(posedge CLK);
            while (READY !== 1'b1) @(posedge CLK);
        end
    endtask

    // Observer: what the core executes at each rise, and the compare one rise later.
    always @(posedge CLK) begin
        RDCYC <= (CE === 1'b1) && (WE === 1'b0);
        MWIN  <= (READY === 1'b1) && (HCE === 1'b1) && (HWE === 1'b0);
        if (pend) begin
            wrong = 0;
            for (b = 0; b < 16; b = b + 1)
                if (Q[b] !== pend_exp[b]) wrong = wrong + 1;
            if (Q === q_before) wrong = 16;   // Q did not change: the read did not happen
            errors = errors + wrong;
            reads  = reads + 1;
            ERRORS <= (errors > 65535) ? 16'hFFFF : errors[15:0];
        end
        pend     <= (READY === 1'b1) && (HCE === 1'b1) && (HWE === 1'b0);
        pend_exp <= exp_cur;
        q_before <= Q;
    end

    initial begin
        @(posedge CLK);
        while (READY !== 1'b1) @(posedge CLK);
        for (pass = 0; pass < 2; pass = pass + 1) begin
            for (r = 0; r < ROWS; r = r + 1)
                request(1'b1, r[3:0], pattern(r, pass), 16'h0000);
            for (r = 0; r < ROWS; r = r + 1) begin
                if (pass == 0) request(1'b0, r[3:0], 16'h0000, pattern(r, 0));
                else           request(1'b0, ROWS - 1 - r, 16'h0000, pattern(ROWS - 1 - r, 1));
            end
        end
        @(negedge CLK);
        HCE <= 1'b0; HWE <= 1'b0;
        @(posedge CLK);                 // the compare of the last read
        @(negedge CLK);
        DONE <= 1'b1;
        $display("");
        $display("errors = %0d", errors);
        $display("first_clean_code = %0d", FIRST_CLEAN);
        $display("cal_fail = %0d", CAL_FAIL);
        $display("code = %0d", CODE);
        $display("march_reads = %0d", reads);
        $display("tester_done_ns = %0.3f", $realtime);
        $fflush();
    end
endmodule
