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
        // Written from lib/daslice_low__tt_025C_1v20.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.313, 0.340);
        (B => COUT) = (0.316, 0.371);
        (A => S) = (0.551, 0.557);
        (B => S) = (0.562, 0.567);
        (CIN => S) = (0.312, 0.589);
    endspecify
endmodule

`default_nettype wire
