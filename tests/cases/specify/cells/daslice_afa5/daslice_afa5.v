// Approximate full adder AFA5 with a stale specify block that the rewrite must replace.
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
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (9.999, 9.999);
        (A => S) = (9.999, 9.999);
    endspecify
endmodule

`default_nettype wire
