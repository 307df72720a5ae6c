`timescale 1ns/1ps
// nutick_march_cosim: the d_cosim top of the march bench: nutick_cal and the march tester.
// One input and one output vector (see nutick_cal_cosim for the bit order):
//   din[0] = CLK, din[1] = RST_N, din[17:2] = Q[15:0]
//   dout[0] = CE, dout[1] = WE, dout[5:2] = A, dout[21:6] = D, dout[25:22] = RC,
//   dout[26] = READY, dout[27] = RDCYC, dout[28] = MWIN, dout[29] = DONE

module nutick_march_cosim #(
    parameter integer ROWS = 16     // rows the tester marches (the weak-column bench sets fewer)
) (
    input  wire [17:0] din,
    output wire [29:0] dout
);
    wire        clk, ce, we, ready, cal_fail;
    wire [15:0] q;
    wire [3:0]  code;
    wire [4:0]  first_clean;
    wire        hce, hwe;
    wire [3:0]  ha;
    wire [15:0] hd;
    wire        rdcyc, mwin, done;
    wire [15:0] errors;
    wire [26:0] dcore;

    nutick_cal_cosim u_cal (
        .din(din), .RST_N_INT(1'b1), .RECAL(1'b0),
        .HCE(hce), .HWE(hwe), .HA(ha), .HD(hd),
        .dcore(dcore), .CLK(clk), .CE(ce), .WE(we), .Q(q),
        .READY(ready), .CAL_FAIL(cal_fail), .CODE(code), .FIRST_CLEAN(first_clean)
    );

    nutick_march_tester #(.ROWS(ROWS)) u_tester (
        .CLK(clk), .READY(ready), .Q(q), .CE(ce), .WE(we),
        .FIRST_CLEAN(first_clean), .CAL_FAIL(cal_fail), .CODE(code),
        .HCE(hce), .HWE(hwe), .HA(ha), .HD(hd),
        .RDCYC(rdcyc), .MWIN(mwin), .DONE(done), .ERRORS(errors)
    );

    assign dout = {done, mwin, rdcyc, dcore};
endmodule
