// Level shifter from VDDL to VDD: X = A.
`timescale 1ns / 1ps
`default_nettype none

module daslice_lsbuf_lh (
`ifdef USE_POWER_PINS
    inout  wire VDDL,
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire A,
    output wire X
);
    assign X = A;
endmodule

`default_nettype wire
