// ecrow__fill_1 behaviour
module ecrow__fill_1 ();
endmodule
