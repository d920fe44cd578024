// ecrow__tap_1 behaviour
module ecrow__tap_1 ();
endmodule
