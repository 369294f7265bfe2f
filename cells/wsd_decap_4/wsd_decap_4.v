// wsd_decap_4: model of the decoupling capacitor (whetstone-div
// specification, §3): supply ports only, no logic. Port order is the
// cell's fixed order (cells/wsd_decap_4/cell.tcl).
`timescale 1ps/1fs
module wsd_decap_4 (
    inout  wire VDD,
    inout  wire VSS
);
endmodule
