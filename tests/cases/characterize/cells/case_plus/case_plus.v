// Assign with an arithmetic operator.
module case_plus (input wire A, input wire B, output wire Y);
    assign Y = A + B;
endmodule
