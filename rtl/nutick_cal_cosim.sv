`timescale 1ns/1ps
// nutick_cal_cosim: nutick_cal with the core side packed as the bits of the d_cosim vectors.
//
// ngspice's d_cosim (Icarus through ivlng) sees one input and one output vector of the top module;
// the tops in tb/ (nutick_march_cosim, nutick_recal_cosim) put a tester on the host side of this
// block. Bit order of the vectors:
//   din[0] = CLK, din[1] = RST_N (the deck's supply-ramp reset), din[17:2] = Q[15:0]
//   dout[0] = CE, dout[1] = WE, dout[5:2] = A[3:0], dout[21:6] = D[15:0], dout[25:22] = RC[3:0],
//   dout[26] = READY (dout[29:27] are the tester's RDCYC, MWIN and DONE, packed by the top)
// The logic's reset is RST_N AND RST_N_INT (a tester's own reset pulse; tie it high otherwise).

module nutick_cal_cosim (
    input  wire [17:0] din,
    input  wire        RST_N_INT,
    input  wire        RECAL,
    input  wire        HCE,
    input  wire        HWE,
    input  wire [3:0]  HA,
    input  wire [15:0] HD,
    output wire [26:0] dcore,      // dout[26:0]
    output wire        CLK,
    output wire        CE,
    output wire        WE,
    output wire [15:0] Q,
    output wire        READY,
    output wire        CAL_FAIL,
    output wire [3:0]  CODE,
    output wire [4:0]  FIRST_CLEAN
);
    wire [3:0]  a;
    wire [15:0] d;
    wire [3:0]  rc;

    assign CLK = din[0];
    assign Q   = din[17:2];

    nutick_cal u_cal (
        .CLK(CLK), .RST_N(din[1] & RST_N_INT), .RECAL(RECAL),
        .HCE(HCE), .HWE(HWE), .HA(HA), .HD(HD), .Q(Q),
        .CE(CE), .WE(WE), .A(a), .D(d), .RC(rc),
        .READY(READY), .CAL_FAIL(CAL_FAIL), .CODE(CODE), .FIRST_CLEAN(FIRST_CLEAN)
    );

    assign dcore = {READY, rc, d, a, WE, CE};
endmodule
