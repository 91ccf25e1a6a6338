// ec_sdfrq_dr: scan flip-flop with clear and matched outputs Q and QN
`timescale 1ns/10ps
`celldefine
module ec_sdfrq_dr (Q, QN, CK, D, SI, SE, RN);
  output Q, QN;
  input CK, D, SI, SE, RN;
  reg state;

  always @(posedge CK or negedge RN)
    if (!RN)
      state <= 1'b0;
    else
      state <= SE ? SI : D;

  assign Q = state;
  assign QN = !state;
endmodule
`endcelldefine
