// ecrow__fill_2 behaviour
module ecrow__fill_2 ();
endmodule
