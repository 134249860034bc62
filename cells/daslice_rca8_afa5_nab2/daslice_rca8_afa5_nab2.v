// 8-bit ripple-carry adder, AFA5 in the 2 low bits. Written by python -m daslice.column; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module daslice_rca8_afa5_nab2 (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VDDL,
    inout  wire VSS,
`endif
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire CIN,
    input  wire ISO,
    output wire COUT,
    output wire [7:0] S
);
    wire c0;
    wire c1;
    wire c1_isolated;
    wire c1_shifted;
    wire c2;
    wire c3;
    wire c4;
    wire c5;
    wire c6;
    wire s0;
    wire s0_shifted;
    wire s1;
    wire s1_shifted;

    daslice_afa5 bit0 (
`ifdef USE_POWER_PINS
        .VDD(VDDL), .VSS(VSS),
`endif
        .A(A[0]), .B(B[0]), .COUT(c0), .S(s0)
    );
    daslice_lsbuf_lh ls_s0 (
`ifdef USE_POWER_PINS
        .VDDL(VDDL), .VDD(VDD), .VSS(VSS),
`endif
        .A(s0), .X(s0_shifted)
    );
    daslice_iso0 iso_s0 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(s0_shifted), .ISO(ISO), .X(S[0])
    );
    daslice_afa5 bit1 (
`ifdef USE_POWER_PINS
        .VDD(VDDL), .VSS(VSS),
`endif
        .A(A[1]), .B(B[1]), .COUT(c1), .S(s1)
    );
    daslice_lsbuf_lh ls_s1 (
`ifdef USE_POWER_PINS
        .VDDL(VDDL), .VDD(VDD), .VSS(VSS),
`endif
        .A(s1), .X(s1_shifted)
    );
    daslice_iso0 iso_s1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(s1_shifted), .ISO(ISO), .X(S[1])
    );
    daslice_lsbuf_lh ls_c1 (
`ifdef USE_POWER_PINS
        .VDDL(VDDL), .VDD(VDD), .VSS(VSS),
`endif
        .A(c1), .X(c1_shifted)
    );
    daslice_iso0 iso_c1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(c1_shifted), .ISO(ISO), .X(c1_isolated)
    );
    daslice_cma bit2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[2]), .B(B[2]), .CIN(c1_isolated), .COUT(c2), .S(S[2])
    );
    daslice_cma bit3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[3]), .B(B[3]), .CIN(c2), .COUT(c3), .S(S[3])
    );
    daslice_cma bit4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[4]), .B(B[4]), .CIN(c3), .COUT(c4), .S(S[4])
    );
    daslice_cma bit5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[5]), .B(B[5]), .CIN(c4), .COUT(c5), .S(S[5])
    );
    daslice_cma bit6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[6]), .B(B[6]), .CIN(c5), .COUT(c6), .S(S[6])
    );
    daslice_cma bit7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(A[7]), .B(B[7]), .CIN(c6), .COUT(COUT), .S(S[7])
    );
endmodule

`default_nettype wire
