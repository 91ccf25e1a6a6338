// tsel_nbuf: TSEL N buffer, a latch transparent while PHI is high
`timescale 1ns/10ps
`celldefine
module tsel_nbuf (Y, YN, A, AN, PHI);
  output Y, YN;
  input A, AN, PHI;
  reg state;

  always @(PHI or A)
    if (PHI)
      state = A;

  assign Y = state;
  assign YN = !state;
endmodule
`endcelldefine
