// slewlab_fill_4: filler, no logic
module slewlab_fill_4 ();
endmodule
