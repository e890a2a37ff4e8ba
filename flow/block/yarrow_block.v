module yarrow_block (A, Y, CLK, RESET_B, Q0, Q1, Q2, Q3, S, QS, QP);
  input A;
  output Y;
  input CLK;
  input RESET_B;
  output Q0, Q1, Q2, Q3;
  input S;
  output QS, QP;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12,
       n13, n14, n15, n16, n17, n18, n19, n20, n21, n22, n23, n24,
       n25, n26, n27, n28, n29, n30, n31, n32, n33, n34, n35, n36,
       n37, n38, n39, n40, n41, n42, n43, n44, n45, n46, n47;
  wire feedback, rst_b, state0, state1, state2, state3, dice_q, sample_q, chain_y, hi, lo;

  // inverter chain
  inv_hv_1 inv0 (.A(A), .Y(n1));
  inv_hv_1 inv1 (.A(n1), .Y(n2));
  inv_hv_1 inv2 (.A(n2), .Y(n3));
  inv_hv_1 inv3 (.A(n3), .Y(n4));
  inv_hv_1 inv4 (.A(n4), .Y(n5));
  inv_hv_1 inv5 (.A(n5), .Y(n6));
  inv_hv_1 inv6 (.A(n6), .Y(n7));
  inv_hv_1 inv7 (.A(n7), .Y(n8));
  inv_hv_1 inv8 (.A(n8), .Y(n9));
  inv_hv_1 inv9 (.A(n9), .Y(n10));
  inv_hv_1 inv10 (.A(n10), .Y(n11));
  inv_hv_1 inv11 (.A(n11), .Y(n12));
  inv_hv_1 inv12 (.A(n12), .Y(n13));
  inv_hv_1 inv13 (.A(n13), .Y(n14));
  inv_hv_1 inv14 (.A(n14), .Y(n15));
  inv_hv_1 inv15 (.A(n15), .Y(n16));
  inv_hv_1 inv16 (.A(n16), .Y(n17));
  inv_hv_1 inv17 (.A(n17), .Y(n18));
  inv_hv_1 inv18 (.A(n18), .Y(n19));
  inv_hv_1 inv19 (.A(n19), .Y(n20));
  inv_hv_1 inv20 (.A(n20), .Y(n21));
  inv_hv_1 inv21 (.A(n21), .Y(n22));
  inv_hv_1 inv22 (.A(n22), .Y(n23));
  inv_hv_1 inv23 (.A(n23), .Y(n24));
  inv_hv_1 inv24 (.A(n24), .Y(n25));
  inv_hv_1 inv25 (.A(n25), .Y(n26));
  inv_hv_1 inv26 (.A(n26), .Y(n27));
  inv_hv_1 inv27 (.A(n27), .Y(n28));
  inv_hv_1 inv28 (.A(n28), .Y(n29));
  inv_hv_1 inv29 (.A(n29), .Y(n30));
  inv_hv_1 inv30 (.A(n30), .Y(n31));
  inv_hv_1 inv31 (.A(n31), .Y(n32));
  inv_hv_1 inv32 (.A(n32), .Y(n33));
  inv_hv_1 inv33 (.A(n33), .Y(n34));
  inv_hv_1 inv34 (.A(n34), .Y(n35));
  inv_hv_1 inv35 (.A(n35), .Y(n36));
  inv_hv_1 inv36 (.A(n36), .Y(n37));
  inv_hv_1 inv37 (.A(n37), .Y(n38));
  inv_hv_1 inv38 (.A(n38), .Y(n39));
  inv_hv_1 inv39 (.A(n39), .Y(n40));
  inv_hv_1 inv40 (.A(n40), .Y(n41));
  inv_hv_1 inv41 (.A(n41), .Y(n42));
  inv_hv_1 inv42 (.A(n42), .Y(n43));
  inv_hv_1 inv43 (.A(n43), .Y(n44));
  inv_hv_1 inv44 (.A(n44), .Y(n45));
  inv_hv_1 inv45 (.A(n45), .Y(n46));
  inv_hv_1 inv46 (.A(n46), .Y(n47));
  inv_hv_1 inv47 (.A(n47), .Y(chain_y));

  // reset synchroniser
  rstsync_hv reset_sync (.CLK(CLK), .RESET_B(RESET_B), .RST_B(rst_b));

  // johnson counter
  dfrbp_hv_1 ff0 (.CLK(CLK), .D(feedback), .RESET_B(rst_b), .Q(state0), .Q_N());
  dfrbp_hv_1 ff1 (.CLK(CLK), .D(state0), .RESET_B(rst_b), .Q(state1), .Q_N());
  dfrbp_hv_1 ff2 (.CLK(CLK), .D(state1), .RESET_B(rst_b), .Q(state2), .Q_N());
  dfrbp_hv_1 ff3 (.CLK(CLK), .D(state2), .RESET_B(rst_b), .Q(state3), .Q_N());
  inv_hv_1 ring (.A(state3), .Y(feedback));

  // DICE flop sampling an outside input
  dicesync_hv_plain dice0 (.CLK(CLK), .D(S), .RESET_B(rst_b), .Q(dice_q));

  // a plain flop beside it, never reset
  tiehi_hv tie_hi (.HI(hi));
  dfrbp_hv_1 sample (.CLK(CLK), .D(S), .RESET_B(hi), .Q(sample_q), .Q_N());

  // spare inverter, its input held low
  tielo_hv tie_lo (.LO(lo));
  inv_hv_1 spare (.A(lo), .Y());

  // output buffers
  buf_hv_4 out_y (.A(chain_y), .X(Y));
  buf_hv_1 out_q0 (.A(state0), .X(Q0));
  buf_hv_1 out_q1 (.A(state1), .X(Q1));
  buf_hv_1 out_q2 (.A(state2), .X(Q2));
  buf_hv_1 out_q3 (.A(state3), .X(Q3));
  buf_hv_1 out_qs (.A(dice_q), .X(QS));
  buf_hv_1 out_qp (.A(sample_q), .X(QP));
endmodule
