// ecrow__dlxtp_1 behaviour
module ecrow__dlxtp_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  reg Q;

  always @(D or GATE)
    if (GATE)
      Q <= D;
endmodule
