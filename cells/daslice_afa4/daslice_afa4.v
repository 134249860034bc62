// Approximate full adder AFA4 of the approximate arithmetic paper: COUT = A B, S = (A xor B) + CIN.
`timescale 1ns / 1ps
`default_nettype none

module daslice_afa4 (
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
    assign COUT = A & B;
    assign S = (A ^ B) | CIN;

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.164, 0.136);
        (B => COUT) = (0.169, 0.141);
        (A => S) = (0.233, 0.240);
        (B => S) = (0.223, 0.245);
        (CIN => S) = (0.149, 0.212);
    endspecify
endmodule

`default_nettype wire
