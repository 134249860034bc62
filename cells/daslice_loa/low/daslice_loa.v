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
        // Written from lib/daslice_low__tt_025C_1v20.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.302, 0.290);
        (B => COUT) = (0.306, 0.366);
        (A => S) = (0.306, 0.340);
        (B => S) = (0.308, 0.374);
    endspecify
endmodule

`default_nettype wire
