// slewlab_fill_1: filler, no logic
module slewlab_fill_1 ();
endmodule
