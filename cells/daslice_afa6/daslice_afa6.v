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

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.195, 0.181);
        (B => COUT) = (0.209, 0.167);
        (CIN => COUT) = (0.193, 0.149);
        (A => S) = (0.335, 0.324);
        (B => S) = (0.290, 0.337);
        (CIN => S) = (0.116, 0.342);
    endspecify
endmodule

`default_nettype wire
