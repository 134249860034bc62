// LOA with a syntax error, which must fail to compile.
module daslice_loa (
    input  wire A,
    input  wire B,
    output wire COUT,
    output wire S
);
    assign COUT = A & ;
    assign S = A | B;
endmodule
