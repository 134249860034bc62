// Lower-part OR adder slice of the approximate arithmetic paper: COUT = A B, S = A + B.
`timescale 1ns / 1ps
`default_nettype none

module daslice_loa (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire A,
    input  wire B,
    output wire COUT,
    output wire S
);
    assign COUT = A & B;
    assign S = A | B;
endmodule

`default_nettype wire
