// Approximate full adder AFA6 of the approximate arithmetic paper: COUT = A (B + CIN), S = (A xor B) + CIN.
`timescale 1ns / 1ps
`default_nettype none

module daslice_afa6 (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire A,
    input  wire B,
    input  wire CIN,
    output wire COUT,
    output wire S
);
    assign COUT = A & (B | CIN);
    assign S = (A ^ B) | CIN;
endmodule

`default_nettype wire
