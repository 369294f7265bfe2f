// rsx_tielo: test model of tests/row_sim.test.
`timescale 1ps/1fs
module rsx_tielo (output wire LO, inout wire VDD, inout wire VSS);
    assign LO = 1'b0;
endmodule
