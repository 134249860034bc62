// XOR and AND of two inputs, for the side-state cases.
module case_xa (input wire A, input wire B, output wire Y, output wire Z);
    assign Y = A ^ B;
    assign Z = A & B;
endmodule
