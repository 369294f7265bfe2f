// wsd_tap: model of the tap (substrate and NWell ties) (whetstone-div specification, §3): supply
// ports only, no logic. Port order is the cell's fixed order
// (cells/wsd_tap/cell.tcl).
`timescale 1ps/1fs
module wsd_tap (
    inout  wire VDD,
    inout  wire VSS
);
endmodule
