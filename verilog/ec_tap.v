// ec_tap: well and substrate ties, no logic
`timescale 1ns/10ps
`celldefine
module ec_tap ();
endmodule
`endcelldefine
