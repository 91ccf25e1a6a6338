// pipe: four bits launched by a scan chain of ec_sdfrq_dr, carried through a
// TSEL P, N, P pipeline and captured by ec_cdfrq. Bit 0's first stage is a
// tsel_pao21 and bit 1's second a tsel_nxor2, so Q[0] carries D[0] D[2] + D[1]
// and Q[1] carries D[1] xor D[2]; bit 3's first stage is a tsel_pao21 with C
// tied high by ec_tiehl, so Q[3] carries D[3] + D[2]. V is low while Q is not
// valid: after reset, and after an edge enabled by DE with SE high.
module pipe (CK, PHI, RN, SE, SI, DE, D, Q, SO, V);
  input CK, PHI, RN, SE, SI, DE;
  input [3:0] D;
  output [3:0] Q;
  output SO, V;

  wire clock, scan_enable, high, low, valid_n;
  wire [2:0] launch;
  wire [3:0] launch_n;
  wire [3:0] stage1, stage1_n, stage2, stage2_n, stage3, stage3_n;

  // Clock and scan-enable buffers, and the dual-rail constant of bit 3
  ec_buf_4 ck_buffer (.A(CK), .Y(clock));
  ec_buf_4 se_buffer (.A(SE), .Y(scan_enable));
  ec_tiehl tie (.HI(high), .LO(low));

  // Launch flops and scan chain
  ec_sdfrq_dr launch_0 (.CK(clock), .D(D[0]), .SI(SI),        .SE(scan_enable), .RN(RN), .Q(launch[0]), .QN(launch_n[0]));
  ec_sdfrq_dr launch_1 (.CK(clock), .D(D[1]), .SI(launch[0]), .SE(scan_enable), .RN(RN), .Q(launch[1]), .QN(launch_n[1]));
  ec_sdfrq_dr launch_2 (.CK(clock), .D(D[2]), .SI(launch[1]), .SE(scan_enable), .RN(RN), .Q(launch[2]), .QN(launch_n[2]));
  ec_sdfrq_dr launch_3 (.CK(clock), .D(D[3]), .SI(launch[2]), .SE(scan_enable), .RN(RN), .Q(SO), .QN(launch_n[3]));

  // TSEL stages; the last launch flop's Q is also the scan output
  tsel_pao21 stage1_0 (.PHI(PHI), .A(launch[0]), .AN(launch_n[0]), .B(launch[1]), .BN(launch_n[1]),
                      .C(launch[2]), .CN(launch_n[2]), .Y(stage1[0]), .YN(stage1_n[0]));
  tsel_pbuf stage1_1 (.PHI(PHI), .A(launch[1]), .AN(launch_n[1]), .Y(stage1[1]), .YN(stage1_n[1]));
  tsel_pbuf stage1_2 (.PHI(PHI), .A(launch[2]), .AN(launch_n[2]), .Y(stage1[2]), .YN(stage1_n[2]));
  tsel_pao21 stage1_3 (.PHI(PHI), .A(SO), .AN(launch_n[3]), .B(launch[2]), .BN(launch_n[2]),
                      .C(high), .CN(low), .Y(stage1[3]), .YN(stage1_n[3]));

  tsel_nbuf stage2_0 (.PHI(PHI), .A(stage1[0]), .AN(stage1_n[0]), .Y(stage2[0]), .YN(stage2_n[0]));
  tsel_nxor2 stage2_1 (.PHI(PHI), .A(stage1[1]), .AN(stage1_n[1]), .B(stage1[2]), .BN(stage1_n[2]),
                      .Y(stage2[1]), .YN(stage2_n[1]));
  tsel_nbuf stage2_2 (.PHI(PHI), .A(stage1[2]), .AN(stage1_n[2]), .Y(stage2[2]), .YN(stage2_n[2]));
  tsel_nbuf stage2_3 (.PHI(PHI), .A(stage1[3]), .AN(stage1_n[3]), .Y(stage2[3]), .YN(stage2_n[3]));

  tsel_pbuf stage3_0 (.PHI(PHI), .A(stage2[0]), .AN(stage2_n[0]), .Y(stage3[0]), .YN(stage3_n[0]));
  tsel_pbuf stage3_1 (.PHI(PHI), .A(stage2[1]), .AN(stage2_n[1]), .Y(stage3[1]), .YN(stage3_n[1]));
  tsel_pbuf stage3_2 (.PHI(PHI), .A(stage2[2]), .AN(stage2_n[2]), .Y(stage3[2]), .YN(stage3_n[2]));
  tsel_pbuf stage3_3 (.PHI(PHI), .A(stage2[3]), .AN(stage2_n[3]), .Y(stage3[3]), .YN(stage3_n[3]));

  // Capture flops
  ec_cdfrq capture_0 (.CK(clock), .D(stage3[0]), .DN(stage3_n[0]), .RN(RN), .Q(Q[0]));
  ec_cdfrq capture_1 (.CK(clock), .D(stage3[1]), .DN(stage3_n[1]), .RN(RN), .Q(Q[1]));
  ec_cdfrq capture_2 (.CK(clock), .D(stage3[2]), .DN(stage3_n[2]), .RN(RN), .Q(Q[2]));
  ec_cdfrq capture_3 (.CK(clock), .D(stage3[3]), .DN(stage3_n[3]), .RN(RN), .Q(Q[3]));

  // Valid flag, stored inverted so that reset reads not valid
  ec_edfsq valid_flag (.CK(clock), .D(scan_enable), .DE(DE), .SN(RN), .Q(valid_n));
  ec_inv_2 valid_out (.A(valid_n), .Y(V));
endmodule
