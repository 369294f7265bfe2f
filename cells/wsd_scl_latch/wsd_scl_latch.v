// wsd_scl_latch: behavioural model of the SCL D-latch
// (whetstone-div specification, §4). Differential signals are modelled by
// their sense: a pin pair is 1 when the true pin is above its complement.
// Transparent while CK > CKN (Q follows D), holds while CK < CKN.
// Port order is the cell's fixed order (see wsd_scl_latch.cdl).
`timescale 1ps/1fs
module wsd_scl_latch (
    input  wire D,
    input  wire DN,
    input  wire CK,
    input  wire CKN,
    output reg  Q,
    output wire QN,
    input  wire VBIAS,
    inout  wire VDD,
    inout  wire VSS
);
    wire d_sense  = D & ~DN;
    wire ck_sense = CK & ~CKN;
    initial Q = 1'b0;
    always @* if (ck_sense) Q = d_sense;
    assign QN = ~Q;
endmodule
