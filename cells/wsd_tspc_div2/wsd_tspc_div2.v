// wsd_tspc_div2: behavioural model of the TSPC divide-by-2 (whetstone-div
// specification, §3): Q toggles on every rising CLK edge and starts at 0.
// Port order is the cell's fixed order (cells/wsd_tspc_div2/cell.tcl).
`timescale 1ps/1fs
module wsd_tspc_div2 (
    input  wire CLK,
    output reg  Q,
    inout  wire VDD,
    inout  wire VSS
);
    initial Q = 1'b0;
    always @(posedge CLK) Q <= ~Q;
endmodule
