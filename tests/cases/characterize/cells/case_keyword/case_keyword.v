// Assign written with a Python keyword.
module case_keyword (input wire A, input wire B, output wire Y);
    assign Y = A and B;
endmodule
