// slewlab_tap: well tap, no logic
module slewlab_tap ();
endmodule
