// st_andn: Y = A & !B
`timescale 1ns/10ps
`celldefine
module st_andn (Y, B, A);
  output Y;
  input B, A;

  assign Y = A & !B;
endmodule
`endcelldefine
