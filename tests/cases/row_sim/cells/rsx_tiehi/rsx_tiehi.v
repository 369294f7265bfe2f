// rsx_tiehi: test model of tests/row_sim.test.
`timescale 1ps/1fs
module rsx_tiehi (output wire HI, inout wire VDD, inout wire VSS);
    assign HI = 1'b1;
endmodule
