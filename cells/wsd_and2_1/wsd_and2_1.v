// wsd_and2_1: behavioural model of the two-input AND (whetstone-div
// specification, §3). Port order is the cell's fixed order
// (cells/wsd_and2_1/cell.tcl).
`timescale 1ps/1fs
module wsd_and2_1 (
    input  wire A,
    input  wire B,
    output wire X,
    inout  wire VDD,
    inout  wire VSS
);
    assign X = A & B;
endmodule
