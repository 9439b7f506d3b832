// slewlab_fill_8: filler, no logic
module slewlab_fill_8 ();
endmodule
