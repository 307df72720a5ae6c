`timescale 1ns/1ps
// nutick_cal_reset_tb: reset test of nutick_cal (Icarus), run by tb/cal_logic.py.
//
// Every register of nutick_cal starts unknown, as Icarus starts it, and so do RST_N, RECAL and the
// host request: an unknown power-up state. RST_N then falls (at RST_AT ns) and rises again (at
// RELEASE_AT ns), both off the clock grid; the core is nutick_core_model, whose Q turns unknown
// under an unknown command. The reset's synchroniser acts at the third CLK fall after RST_N falls
// (first stage at once, two more stages at the next two falls, the logic at the third). From
// 1 ns after that fall on, every output of nutick_cal is checked 1 ns after each CLK edge, rise
// and fall, for CHECK_EDGES edges, which span the rest of the reset and the first calibration's
// start after the release. Each output bit that is X or Z at a check counts once.
//
// It prints, at its end:
//   reset_unknowns  output bits found X or Z, summed over the checks
//   reset_checks    checks made (CHECK_EDGES when the run reached its end)
// A run that does not reach its end within MAX_NS prints `timeout = 1`.

module nutick_cal_reset_tb;
    parameter real    RST_AT      = 13.7;   // RST_N falls (ns)
    parameter real    RELEASE_AT  = 77.3;   // RST_N rises (ns)
    parameter integer CHECK_EDGES = 40;     // edges checked from the third fall after RST_AT
    parameter integer CLEAN_FROM  = 16;     // core model: no code reads clean in the window
    parameter real    MAX_NS      = 2000.0;

    reg clk = 1'b0;
    always #5 clk = ~clk;                   // 100 MHz: rises at 5, 15, ...; falls at 10, 20, ...

    reg        rst_n = 1'bx;
    reg        recal = 1'bx;
    reg        hce = 1'bx, hwe = 1'bx;
    reg [3:0]  ha = 4'bx;
    reg [15:0] hd = 16'bx;

    wire [15:0] q;
    wire        ce, we, ready, cal_fail;
    wire [3:0]  a, rc, code;
    wire [15:0] d;
    wire [4:0]  first_clean;

    nutick_cal dut (
        .CLK(clk), .RST_N(rst_n), .RECAL(recal),
        .HCE(hce), .HWE(hwe), .HA(ha), .HD(hd), .Q(q),
        .CE(ce), .WE(we), .A(a), .D(d), .RC(rc),
        .READY(ready), .CAL_FAIL(cal_fail), .CODE(code), .FIRST_CLEAN(first_clean)
    );

    nutick_core_model #(.CLEAN_FROM(CLEAN_FROM)) core (
        .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RC(rc), .Q(q)
    );

    // Every output of nutick_cal, 37 bits.
    wire [36:0] outs = {ce, we, a, d, rc, ready, cal_fail, code, first_clean};

    integer reset_unknowns = 0, reset_checks = 0, falls = 0, i;

    // The stimulus: unknown power-up, reset, release with the host idle and RECAL low.
    initial begin
        #(RST_AT) rst_n = 1'b0;
        recal = 1'b0;
        #(RELEASE_AT - RST_AT);
        rst_n = 1'b1;
        hce = 1'b0; hwe = 1'b0; ha = 4'd0; hd = 16'h0000;
    end

    // Falls since RST_N fell; the checks start 1 ns after the third.
    always @(negedge clk) if ($realtime > RST_AT) falls = falls + 1;

    always @(clk) begin
        #1;
        if (falls >= 3 && reset_checks < CHECK_EDGES) begin
            for (i = 0; i < 37; i = i + 1)
                if (outs[i] === 1'bx || outs[i] === 1'bz) reset_unknowns = reset_unknowns + 1;
            reset_checks = reset_checks + 1;
        end
    end

    initial begin
        wait (reset_checks == CHECK_EDGES);
        #1;
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_checks = %0d", reset_checks);
        $finish;
    end

    initial begin
        #(MAX_NS);
        $display("timeout = 1");
        $finish;
    end
endmodule
