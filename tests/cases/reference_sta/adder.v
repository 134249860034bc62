// Behavioural stand-in for a routed reference in the simulation tests of benches/reference/sta.py.
module ref_rca8_exact (
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire CIN,
    output wire COUT,
    output wire [7:0] S
);
    assign {COUT, S} = A + B + CIN;
endmodule
