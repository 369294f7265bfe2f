// wsd_scl_div2: behavioural model of the SCL divide-by-2
// (whetstone-div specification, §4). Differential signals are modelled by
// their sense: a pin pair is 1 when the true pin is above its complement.
// Q toggles at every rising edge of the clock's sense and starts at 0.
// Port order is the cell's fixed order (cells/wsd_scl_div2/cell.tcl).
`timescale 1ps/1fs
module wsd_scl_div2 (
    input  wire CK,
    input  wire CKN,
    output reg  Q,
    output wire QN,
    input  wire VBIAS,
    inout  wire VDD,
    inout  wire VSS
);
    wire ck_sense = CK & ~CKN;
    initial Q = 1'b0;
    always @(posedge ck_sense) Q <= ~Q;
    assign QN = ~Q;
endmodule
