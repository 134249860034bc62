// Approximate mirror adder AMA1 of the approximate arithmetic paper: COUT = A CIN + B, S = (A xnor B) CIN.
`timescale 1ns / 1ps
`default_nettype none

module daslice_ama1 (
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
    assign COUT = (A & CIN) | B;
    assign S = ~(A ^ B) & CIN;
endmodule

`default_nettype wire
