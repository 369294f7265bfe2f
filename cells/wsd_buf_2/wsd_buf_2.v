// wsd_buf_2: behavioural model of the buffer (whetstone-div specification,
// §3). Port order is the cell's fixed order (cells/wsd_buf_2/cell.tcl).
`timescale 1ps/1fs
module wsd_buf_2 (
    input  wire A,
    output wire X,
    inout  wire VDD,
    inout  wire VSS
);
    assign X = A;
endmodule
