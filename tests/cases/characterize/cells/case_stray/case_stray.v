// Assign that names a net which is not an input.
module case_stray (input wire A, input wire B, output wire Y);
    wire D;
    assign Y = A & D;
endmodule
