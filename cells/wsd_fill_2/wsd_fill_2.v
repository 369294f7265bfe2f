// wsd_fill_2: model of the filler (whetstone-div specification, §3): supply
// ports only, no logic. Port order is the cell's fixed order
// (cells/wsd_fill_2/cell.tcl).
`timescale 1ps/1fs
module wsd_fill_2 (
    inout  wire VDD,
    inout  wire VSS
);
endmodule
