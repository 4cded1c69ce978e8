/* three cells in the form that yosys writes */

module three(CK, A, Q);
  input CK;
  wire CK;
  input [1:0] A;
  wire [1:0] A;
  output Q;
  wire Q;
  wire _0_;
  wire \state.n ;
  sg13g2_nand2_1 _1_ (
    .A(A[0]),
    .B(A[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(\state.n )
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(CK),
    .D(\state.n ),
    .Q(Q),
    .RESET_B(1'h1)
  );
endmodule
