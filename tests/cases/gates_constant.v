module small(Y, A);
  input A;
  output Y;
  case__nand2 _1_ (
    .A(A),
    .B(1'h1),
    .Y(Y)
  );
endmodule
