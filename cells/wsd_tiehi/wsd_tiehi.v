// wsd_tiehi: model of the tie-high cell (whetstone-div specification, §3).
// Port order is the cell's fixed order (cells/wsd_tiehi/cell.tcl).
`timescale 1ps/1fs
module wsd_tiehi (
    output wire HI,
    inout  wire VDD,
    inout  wire VSS
);
    assign HI = 1'b1;
endmodule
