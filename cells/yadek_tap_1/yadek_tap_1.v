module yadek_tap_1 ();
endmodule
