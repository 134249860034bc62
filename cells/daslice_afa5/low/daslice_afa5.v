// Approximate full adder AFA5 of the approximate arithmetic paper: COUT = A B, S = not (A B).
`timescale 1ns / 1ps
`default_nettype none

module daslice_afa5 (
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
    assign S = ~(A & B);

    specify
        // Written from lib/daslice_low__tt_025C_1v20.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.381, 0.355);
        (B => COUT) = (0.390, 0.447);
        (A => S) = (0.680, 0.670);
        (B => S) = (0.774, 0.679);
    endspecify
endmodule

`default_nettype wire
