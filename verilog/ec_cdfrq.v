// ec_cdfrq: sense-amplifier flip-flop for a dual-rail input, with clear
`timescale 1ns/10ps
`celldefine
module ec_cdfrq (Q, CK, D, DN, RN);
  output Q;
  input CK, D, DN, RN;
  reg state;

  // A legal input has DN = !D; the model reads D alone
  always @(posedge CK or negedge RN)
    if (!RN)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
endmodule
`endcelldefine
