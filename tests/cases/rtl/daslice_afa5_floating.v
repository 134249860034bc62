// AFA5 whose S is never driven, which the golden model must refuse.
`timescale 1ns / 1ps
`default_nettype none

module daslice_afa5 (
    input  wire A,
    input  wire B,
    output wire COUT,
    output wire S
);
    assign COUT = A & B;
endmodule

`default_nettype wire
