module yadek_fill_1 ();
endmodule
