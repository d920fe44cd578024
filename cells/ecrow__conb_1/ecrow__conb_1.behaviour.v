// ecrow__conb_1 behaviour
module ecrow__conb_1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
