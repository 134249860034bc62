// Subcircuit without a PININFO line.
module case_no_pininfo (input wire A, output wire Y);
    assign Y = A;
endmodule
