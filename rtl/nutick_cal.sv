`timescale 1ns/1ps
// nutick_cal: calibration logic of the Nutick macro.
//
// It picks the replica code RC that times the sense enable: for code = 0..15 it writes 0x5555 to
// the calibration row (row 15), reads it, writes 0xAAAA, reads it, all four commands with RC = code.
// The first code at which both reads come back clean is first_clean; CODE = first_clean + 4 (four
// codes of guard). No clean code, or first_clean > 11: CAL_FAIL = 1 and CODE = 15 (latest edge).
// Rows 0..14 are never written by a calibration.
//
// Timing (one access per CLK rise; the core registers CE, WE, A, D and RC at every rise):
//   * Every core-facing register, the mux select (READY) and RC change only at a CLK fall, half a
//     cycle before the rise that captures them.
//   * User requests pass straight through the mux while READY is high; the host meets set-up and
//     hold to the rise. While READY is low, CE to the core comes from the calibration only.
//   * RST_N is asynchronous at the pin. Its first synchroniser stage clears at once; the reset
//     reaches the logic through two more CLK-fall stages, so it acts (and ends) at a CLK fall.
//   * RECAL is synchronised by two CLK-fall stages; a rising edge seen while READY is high starts a
//     calibration. An edge during a calibration is dropped.
//
// Compare latency: a read captured at rise k has Q valid within 5 ns; Q is compared at rise k+1.
//
// Cycle plan, counting falls F(n) from the first command (command n launched at F(n), captured at
// the next rise R(n)); c is the code, n = 4c + phase:
//
//   phase | launched at | command (RC = c)   | compared at | result
//   ------+-------------+--------------------+-------------+------------------------------
//     0   | F(4c)       | write 0x5555, row15|     -       |
//     1   | F(4c+1)     | read row 15        | R(4c+2)     | ok_a (== 0x5555)
//     2   | F(4c+2)     | write 0xAAAA, row15|     -       |
//     3   | F(4c+3)     | read row 15        | R(4c+4)     | ok_b (== 0xAAAA)
//   decision on code c at F(4c+5): both clean -> READY rises, CE = 0, RC = CODE.
//   F(4c+4) has already launched code c+1's first write (0x5555 to row 15, harmless): the verdict
//   on code c's second read is one rise too late for it. After code 15, F(64) launches no access
//   and F(65) decides. A RECAL edge accepted at a fall drops READY with no access launched there;
//   the first command follows at the next fall. READY is low for at most 66 cycles (<= 16 x 4 + 4).
//
// Status: READY, CAL_FAIL, CODE and FIRST_CLEAN (16 = no code read clean) hold the result of the
// last completed calibration; they are meaningful while READY is high. After reset CODE = 15,
// CAL_FAIL = 0 and FIRST_CLEAN = 16 until the first calibration ends.

module nutick_cal (
    input  wire        CLK,
    input  wire        RST_N,        // asynchronous at the pin, active low
    input  wire        RECAL,        // asynchronous; rising edge while READY starts a calibration
    // host request
    input  wire        HCE,
    input  wire        HWE,
    input  wire [3:0]  HA,
    input  wire [15:0] HD,
    // core read data
    input  wire [15:0] Q,
    // to the core
    output wire        CE,
    output wire        WE,
    output wire [3:0]  A,
    output wire [15:0] D,
    output wire [3:0]  RC,
    // status
    output wire        READY,
    output wire        CAL_FAIL,
    output wire [3:0]  CODE,
    output wire [4:0]  FIRST_CLEAN
);

    localparam [15:0] PAT_A   = 16'h5555;
    localparam [15:0] PAT_B   = 16'hAAAA;
    localparam [3:0]  CAL_ROW = 4'd15;

    // ---------------------------------------------------------------- reset synchroniser
    // Stage a clears asynchronously and is released at a fall; stages b and s retime it, so the
    // reset seen by the logic (rst_s) asserts and releases only at a CLK fall.
    reg rst_a, rst_b, rst_s;
    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N) rst_a <= 1'b0;
        else        rst_a <= 1'b1;
    end
    always @(negedge CLK) begin
        rst_b <= rst_a;
        rst_s <= rst_b;
    end

    // ---------------------------------------------------------------- RECAL synchroniser, edge
    reg recal_1, recal_2, recal_3;
    always @(negedge CLK) begin
        if (!rst_s) begin
            recal_1 <= 1'b0;
            recal_2 <= 1'b0;
            recal_3 <= 1'b0;
        end else begin
            recal_1 <= RECAL;
            recal_2 <= recal_1;
            recal_3 <= recal_2;
        end
    end
    wire recal_edge = recal_2 & ~recal_3;

    // ---------------------------------------------------------------- sequencer (CLK fall)
    reg        ready_r;
    reg [6:0]  slot;          // next command slot n = 4c + phase; 64 = idle, 65 = last decision
    reg        cal_ce, cal_we;
    reg [15:0] cal_d;
    reg [3:0]  rc_r;
    reg [3:0]  code_r;
    reg        fail_r;
    reg [4:0]  first_r;
    reg        ok_a, ok_b;    // compare results of the last two reads (rise registers)

    wire [3:0] slot_code  = slot[5:2];
    wire [1:0] slot_phase = slot[1:0];
    // Decision slots: F(4c+5) for c = 0..15, i.e. slot[1:0] == 1 and slot >= 5.
    wire       decide     = (slot_phase == 2'd1) && (slot >= 7'd5);
    wire [4:0] judged     = slot[6:2] - 5'd1;  // code under judgement at a decision slot (F(65): 15)

    always @(negedge CLK) begin
        if (!rst_s) begin
            ready_r <= 1'b0;
            slot    <= 7'd0;
            cal_ce  <= 1'b0;
            cal_we  <= 1'b0;
            cal_d   <= PAT_A;
            rc_r    <= 4'd15;
            code_r  <= 4'd15;
            fail_r  <= 1'b0;
            first_r <= 5'd16;
        end else if (ready_r) begin
            if (recal_edge) begin
                ready_r <= 1'b0;       // no access launched at this fall
                slot    <= 7'd0;
                cal_ce  <= 1'b0;
            end
        end else if (decide && ok_a && ok_b) begin
            // code `judged` read clean: stop and hand the core to the host
            ready_r <= 1'b1;
            cal_ce  <= 1'b0;
            first_r <= judged;
            if (judged > 5'd11) begin
                fail_r <= 1'b1;
                code_r <= 4'd15;
                rc_r   <= 4'd15;
            end else begin
                fail_r <= 1'b0;
                code_r <= judged[3:0] + 4'd4;
                rc_r   <= judged[3:0] + 4'd4;
            end
        end else if (slot == 7'd65) begin
            // no code read clean
            ready_r <= 1'b1;
            cal_ce  <= 1'b0;
            first_r <= 5'd16;
            fail_r  <= 1'b1;
            code_r  <= 4'd15;
            rc_r    <= 4'd15;
        end else if (slot == 7'd64) begin
            cal_ce <= 1'b0;            // wait one rise for the compare of code 15's second read
            slot   <= slot + 7'd1;
        end else begin
            cal_ce <= 1'b1;
            cal_we <= ~slot_phase[0];                        // phases 0, 2 write; 1, 3 read
            cal_d  <= slot_phase[1] ? PAT_B : PAT_A;         // read phases carry their expected word
            rc_r   <= slot_code;
            slot   <= slot + 7'd1;
        end
    end

    // ---------------------------------------------------------------- compare (CLK rise)
    // At the rise that captures a calibration read, note it and its expected word; at the next
    // rise compare Q. An unknown Q compares unclean (the decision above needs ok_a && ok_b true).
    reg        rd_pend, rd_second;
    reg [15:0] rd_exp;
    always @(posedge CLK) begin
        if (!rst_s) begin
            rd_pend   <= 1'b0;
            rd_second <= 1'b0;
            rd_exp    <= PAT_A;
            ok_a      <= 1'b0;
            ok_b      <= 1'b0;
        end else begin
            rd_pend   <= ~ready_r & cal_ce & ~cal_we;
            rd_second <= cal_d[1];                           // 0xAAAA: the second read of a code
            rd_exp    <= cal_d;
            if (rd_pend) begin
                if (rd_second) ok_b <= (Q == rd_exp);
                else           ok_a <= (Q == rd_exp);
            end
        end
    end

    // ---------------------------------------------------------------- mux to the core
    assign CE          = ready_r ? HCE : cal_ce;
    assign WE          = ready_r ? HWE : cal_we;
    assign A           = ready_r ? HA  : CAL_ROW;
    assign D           = ready_r ? HD  : cal_d;
    assign RC          = rc_r;
    assign READY       = ready_r;
    assign CAL_FAIL    = fail_r;
    assign CODE        = code_r;
    assign FIRST_CLEAN = first_r;

endmodule
