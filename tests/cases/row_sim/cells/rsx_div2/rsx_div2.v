// rsx_div2: test model of tests/row_sim.test (Q toggles at each rising CLK).
`timescale 1ps/1fs
module rsx_div2 (input wire CLK, output reg Q, inout wire VDD, inout wire VSS);
    always @(posedge CLK) Q <= ~Q;
endmodule
