// Exact mirror adder slice: COUT is the majority of A, B and CIN, S their parity.
`timescale 1ns / 1ps
`default_nettype none

module daslice_cma (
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
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign S = A ^ B ^ CIN;

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.155, 0.172);
        (B => COUT) = (0.150, 0.179);
        (CIN => COUT) = (0.143, 0.157);
        (A => S) = (0.311, 0.301);
        (B => S) = (0.322, 0.321);
        (CIN => S) = (0.305, 0.313);
    endspecify
endmodule

`default_nettype wire
