// ec_tiehl: constant 1 on HI and constant 0 on LO
`timescale 1ns/10ps
`celldefine
module ec_tiehl (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
