// Buffer whose module is never closed.
`timescale 1ns / 1ps
`default_nettype none

module daslice_unended (
    input  wire A,
    output wire X
);
    assign X = A;
