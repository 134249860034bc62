// AMA1 with a port that no slice has, which the harness must refuse.
module daslice_ama1 (
    input  wire A,
    input  wire B,
    input  wire CIN,
    input  wire ISO,
    output wire COUT,
    output wire S
);
    assign COUT = (A & CIN) | B;
    assign S = ~(A ^ B) & CIN;
endmodule
