// rsx_decap: test model of tests/row_sim.test (no logic).
`timescale 1ps/1fs
module rsx_decap (inout wire VDD, inout wire VSS);
endmodule
