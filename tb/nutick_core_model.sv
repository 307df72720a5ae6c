`timescale 1ns/1ps
// nutick_core_model: behavioural stand-in for nutick_core in the logic bench (bench code).
//
// It registers CE, WE, A, D and RC at the CLK rise and makes at most one access per rise. A write
// stores D in row A. A read drives Q unknown from T_X after the rise and the word at T_Q (both
// within the 5 ns of the specification), then holds Q until the next read; Q holds across writes.
// A read is correct only when the code captured with it is at least CLEAN_FROM; below that one bit
// (bit RC) comes out wrong, as an early sense edge would leave it. CLEAN_FROM = 16: never clean.
// Test plants (this model is the bench's, not the product):
//   PLANT_ROW >= 0 : bit PLANT_BIT of every read of that row comes out inverted;
//   DROP_READ >= 1 : the DROP_READ-th read (counting every read from time 0) never fires: Q holds.
// The power-up contents are a fixed word per row, not a pattern the testers write.

module nutick_core_model #(
    parameter integer CLEAN_FROM = 3,
    parameter real    T_X        = 0.4,
    parameter real    T_Q        = 4.5,
    parameter integer PLANT_ROW  = -1,
    parameter integer PLANT_BIT  = 0,
    parameter integer DROP_READ  = 0
) (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire [3:0]  RC,
    output reg  [15:0] Q
);
    reg [15:0] mem [0:15];
    integer    i;
    integer    reads;
    integer    writes_to [0:15];   // writes per row, for the bench's checks
    reg [15:0] word;

    initial begin
        for (i = 0; i < 16; i = i + 1) begin
            mem[i] = 16'hC3A0 ^ i[15:0];
            writes_to[i] = 0;
        end
        Q = 16'h0000;
        reads = 0;
    end

    always @(posedge CLK) begin
        if (CE === 1'b1) begin
            if (WE === 1'b1) begin
                mem[A] <= D;
                writes_to[A] = writes_to[A] + 1;
            end else if (WE === 1'b0) begin
                reads = reads + 1;
                if (reads != DROP_READ) begin
                    word = mem[A];
                    if (RC < CLEAN_FROM) word = word ^ (16'h0001 << RC);
                    if (A == PLANT_ROW) word = word ^ (16'h0001 << PLANT_BIT);
                    Q <= #(T_X) 16'hxxxx;
                    Q <= #(T_Q) word;
                end
            end else begin
                Q <= #(T_X) 16'hxxxx;  // unknown WE: unknown access
            end
        end else if (CE !== 1'b0) begin
            Q <= #(T_X) 16'hxxxx;      // unknown CE: unknown access
        end
    end
endmodule
