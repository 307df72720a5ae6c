`timescale 1ns/1ps
// nutick_cal_tb: logic bench of nutick_cal (Icarus). A d_cosim top (march or recal tester with
// nutick_cal, through the same vectors as in the decks) drives nutick_core_model.
//
// Besides the tester's own figures it prints, at the tester's done:
//   seq_errors   calibration commands that differ from the plan (row 15 only; for command n of a
//                calibration: write when n is even, 0x5555 for n mod 4 < 2 else 0xAAAA, RC = n / 4)
//   unknowns     rises, from the first one after the reset has acted, at which any core-facing or
//                status output is unknown
//   cal_cycles   rises with READY low from the first command of the last calibration to READY
//   user_writes_during_cal  writes to rows 0..14 captured while READY was low
//   held_cals    calibrations during which the host held a request (presented, not executed)
// A run that does not reach done within MAX_NS prints `timeout = 1`.

module nutick_cal_tb;
    parameter integer BENCH      = 0;     // 0: march, 1: recal
    parameter integer CLEAN_FROM = 3;
    parameter integer PLANT_ROW  = -1;
    parameter integer PLANT_BIT  = 0;
    parameter integer DROP_READ  = 0;
    parameter integer RECAL_LEAD = 2;
    parameter integer ROWS       = 16;    // rows the march tester marches
    parameter real    MAX_NS     = 20000.0;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    always #5 clk = ~clk;                 // 100 MHz, rises at 5, 15, 25 ns ...
    initial #37.3 rst_n = 1'b1;           // off the clock grid

    wire [15:0] q;
    wire [29:0] dout;
    wire [17:0] din = {q, rst_n, clk};

    generate
        if (BENCH == 0) begin : g_march
            nutick_march_cosim #(.ROWS(ROWS)) dut (.din(din), .dout(dout));
        end else begin : g_recal
            nutick_recal_cosim dut (.din(din), .dout(dout));
            defparam dut.u_tester.RECAL_LEAD = RECAL_LEAD;
        end
    endgenerate

    wire        ce    = dout[0];
    wire        we    = dout[1];
    wire [3:0]  a     = dout[5:2];
    wire [15:0] d     = dout[21:6];
    wire [3:0]  rc    = dout[25:22];
    wire        ready = dout[26];
    wire        done  = dout[29];

    nutick_core_model #(
        .CLEAN_FROM(CLEAN_FROM), .PLANT_ROW(PLANT_ROW), .PLANT_BIT(PLANT_BIT), .DROP_READ(DROP_READ)
    ) core (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RC(rc), .Q(q));

    // Status outputs, for the unknown check.
    wire        cal_fail;
    wire [3:0]  code;
    wire [4:0]  first_clean;
    wire        hce;
    generate
        if (BENCH == 0) begin : g_sm
            assign cal_fail    = g_march.dut.cal_fail;
            assign code        = g_march.dut.code;
            assign first_clean = g_march.dut.first_clean;
            assign hce         = g_march.dut.hce;
        end else begin : g_sr
            assign cal_fail    = g_recal.dut.cal_fail;
            assign code        = g_recal.dut.code;
            assign first_clean = g_recal.dut.first_clean;
            assign hce         = g_recal.dut.hce;
        end
    endgenerate

    integer seq_errors = 0, unknowns = 0, cal_cycles = 0, user_writes_during_cal = 0;
    integer n_cmd = 0, cycles = 0, held_cals = 0;
    reg     armed = 1'b0, ready_q = 1'b0, held = 1'b0;
    reg [15:0] exp_d;

    always @(posedge clk) begin
        if (!armed && ready === 1'b0) armed = 1'b1;     // the reset has acted
        if (armed) begin
            if (^{ce, we, a, d, rc, ready, cal_fail, code, first_clean} === 1'bx)
                unknowns = unknowns + 1;
            if (ready === 1'b0) begin
                if (ready_q) begin n_cmd = 0; cycles = 0; held = 1'b0; end
                if (hce === 1'b1) held = 1'b1;
                if (ce === 1'b1) begin
                    exp_d = (n_cmd % 4 < 2) ? 16'h5555 : 16'hAAAA;
                    if (a !== 4'd15 || we !== ((n_cmd % 2) == 0) || d !== exp_d ||
                        rc !== n_cmd / 4) begin
                        seq_errors = seq_errors + 1;
                        $display("tb: calibration command %0d at %0.1f ns: we %b a %0d d %h rc %0d",
                                 n_cmd, $realtime, we, a, d, rc);
                    end
                    if (we === 1'b1 && a !== 4'd15)
                        user_writes_during_cal = user_writes_during_cal + 1;
                    n_cmd = n_cmd + 1;
                end
                if (n_cmd > 0) cycles = cycles + 1;
            end else if (ready === 1'b1 && ready_q === 1'b0) begin
                cal_cycles = cycles;
                if (held) held_cals = held_cals + 1;
            end
            ready_q = (ready === 1'b1);
        end
    end

    initial begin
        wait (done === 1'b1);
        #1;
        $display("seq_errors = %0d", seq_errors);
        $display("unknowns = %0d", unknowns);
        $display("cal_cycles = %0d", cal_cycles);
        $display("user_writes_during_cal = %0d", user_writes_during_cal);
        $display("held_cals = %0d", held_cals);
        $finish;
    end

    initial begin
        #(MAX_NS);
        $display("timeout = 1");
        $finish;
    end
endmodule
