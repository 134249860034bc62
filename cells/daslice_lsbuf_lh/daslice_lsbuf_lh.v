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

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => X) = (0.437, 0.457);
    endspecify
endmodule

`default_nettype wire
