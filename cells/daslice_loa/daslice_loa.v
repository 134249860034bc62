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

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.148, 0.116);
        (B => COUT) = (0.152, 0.134);
        (A => S) = (0.149, 0.122);
        (B => S) = (0.158, 0.137);
    endspecify
endmodule

`default_nettype wire
