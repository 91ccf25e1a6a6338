// st_bnda: Y = !B & A
`timescale 1ns/10ps
`celldefine
module st_bnda (Y, A, B);
  output Y;
  input A, B;

  assign Y = !B & A;
endmodule
`endcelldefine
