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
        // Written from lib/daslice_low__tt_025C_1v20.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.308, 0.345);
        (B => COUT) = (0.195, 0.389);
        (CIN => COUT) = (0.317, 0.321);
        (A => S) = (0.705, 0.647);
        (B => S) = (0.756, 0.569);
        (CIN => S) = (0.450, 0.330);
    endspecify
endmodule

`default_nettype wire
