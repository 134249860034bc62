`timescale 1ns / 1ps
module tb;
    reg A = 1'b0, B = 1'b1;
    wire COUT, S;

    daslice_afa5 dut (.A(A), .B(B), .COUT(COUT), .S(S));

    initial begin
        #10 A = 1'b1;
        #5 A = 1'b0;
        #5 $finish;
    end

    always @(COUT) $display("COUT %b %.3f", COUT, $realtime);
    always @(S) $display("S %b %.3f", S, $realtime);
endmodule
