// ec_fill_1: filler, no logic
`timescale 1ns/10ps
`celldefine
module ec_fill_1 ();
endmodule
`endcelldefine
