// ecrow__inv_1 behaviour
module ecrow__inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
