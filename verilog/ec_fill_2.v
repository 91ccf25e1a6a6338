// ec_fill_2: filler, no logic
`timescale 1ns/10ps
`celldefine
module ec_fill_2 ();
endmodule
`endcelldefine
