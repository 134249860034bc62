// AFA6 with A and B exchanged in the carry, which the golden model must refuse.
`timescale 1ns / 1ps
`default_nettype none

module daslice_afa6 (
    input  wire A,
    input  wire B,
    input  wire CIN,
    output wire COUT,
    output wire S
);
    assign COUT = B & (A | CIN);
    assign S = (A ^ B) | CIN;
endmodule

`default_nettype wire
