module small(Y, A);
  input A;
  output Y;
  case__xor2 _1_ (
    .A(A),
    .B(A),
    .Y(Y)
  );
endmodule
