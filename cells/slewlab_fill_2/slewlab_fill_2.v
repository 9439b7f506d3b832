// slewlab_fill_2: filler, no logic
module slewlab_fill_2 ();
endmodule
