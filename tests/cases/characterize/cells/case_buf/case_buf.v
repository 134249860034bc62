// Buffer for the measurement cases.
module case_buf (input wire A, output wire Y);
    assign Y = A;
endmodule
