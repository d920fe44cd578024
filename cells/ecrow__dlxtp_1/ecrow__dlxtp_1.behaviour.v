// ecrow__dlxtp_1 behaviour
module ecrow__dlxtp_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;

  reg IQ;

  always @*
    if (GATE)
      IQ = D;

  assign Q = IQ;
endmodule
