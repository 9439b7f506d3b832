// slewlab_tiehi: HI = 1
module slewlab_tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule
