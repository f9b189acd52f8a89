module kit(A, Y, H);
  input A;
  output Y;
  output H;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(A),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(_0_),
    .B(A),
    .Y(Y)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(H)
  );
endmodule
