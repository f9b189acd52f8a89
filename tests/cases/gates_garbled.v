module small(Y, A);
  input A;
  output Y;
  case__inv _1_ (
    .A(A),
    .Y(Y
endmodule
