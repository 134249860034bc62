// Exact mirror adder slice: COUT is the majority of A, B and CIN, S their parity.
`timescale 1ns / 1ps
`default_nettype none

module daslice_cma (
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
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign S = A ^ B ^ CIN;
endmodule

`default_nettype wire
