// Isolation cell that passes A while ISO is low and holds X at 0 while ISO is high.
`timescale 1ns / 1ps
`default_nettype none

module daslice_iso0 (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire A,
    input  wire ISO,
    output wire X
);
    assign X = A & ~ISO;

    specify
        // Written from lib/daslice__tt_025C_1v80.lib by python -m daslice.characterize.specify. Do not edit by hand.
        (A => X) = (0.124, 0.127);
        (ISO => X) = (0.095, 0.084);
    endspecify
endmodule

`default_nettype wire
