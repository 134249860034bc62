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

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.150, 0.125);
        (B => COUT) = (0.116, 0.141);
        (CIN => COUT) = (0.149, 0.119);
        (A => S) = (0.259, 0.273);
        (B => S) = (0.276, 0.221);
        (CIN => S) = (0.215, 0.130);
    endspecify
endmodule

`default_nettype wire
