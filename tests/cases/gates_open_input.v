module small(Y, A);
  input A;
  output Y;
  case__nand2 _1_ (
    .A(A),
    .Y(Y)
  );
endmodule
