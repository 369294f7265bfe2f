// wsd_tielo: model of the tie-low cell (whetstone-div specification, §3).
// Port order is the cell's fixed order (cells/wsd_tielo/cell.tcl).
`timescale 1ps/1fs
module wsd_tielo (
    output wire LO,
    inout  wire VDD,
    inout  wire VSS
);
    assign LO = 1'b0;
endmodule
