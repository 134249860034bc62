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
        // Written from lib/daslice_low__tt_025C_1v20.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => COUT) = (0.362, 0.512);
        (B => COUT) = (0.316, 0.520);
        (CIN => COUT) = (0.411, 0.466);
        (A => S) = (0.861, 0.843);
        (B => S) = (0.811, 0.963);
        (CIN => S) = (0.256, 1.023);
    endspecify
endmodule

`default_nettype wire
