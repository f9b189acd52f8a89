/* Small gate netlist in the form Yosys writes */

(* top =  1  *)
module small(Y, CLK, A, Q, B);
  input A;
  wire A;
  input B;
  wire B;
  input CLK;
  wire CLK;
  output Y;
  wire Y;
  output Q;
  wire Q;
  wire _0_;
  (* hdlname = "state" *)
  wire \state[0] ;
  wire alias_net;
  wire _hi_;
  case__inv _1_ (
    .A(A),
    .Y(_0_)
  );
  (* src = "small.sv:12.3" *)
  case__nand2 \gate$nand  (
    .A(_0_),
    .B(\state[0] ),
    .Y(Y)
  );
  case__dff \state[0]$_DFF_P_  (
    .CLK(CLK),
    .D(alias_net),
    .Q(\state[0] )
  );
  case__tie _2_ (
    .HI(_hi_)
  );
  case__and2 _3_ (
    .A(B),
    .B(_hi_),
    .X(Q)
  );
  assign alias_net = B;
endmodule
