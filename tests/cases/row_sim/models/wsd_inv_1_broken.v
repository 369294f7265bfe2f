// wsd_inv_1: behavioural model of the inverter (whetstone-div specification,
// §3). Port order is the cell's fixed order (cells/wsd_inv_1/cell.tcl).
`timescale 1ps/1fs
module wsd_inv_1 (
    input  wire A,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);
    assign Y = ~A
endmodule
