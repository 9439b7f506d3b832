// slewlab_tielo: LO = 0
module slewlab_tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule
