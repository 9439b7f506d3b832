// A small combinational block for the Yosys test of views/slewlab.v: synthesised onto our
// Liberty cells, then proved equal to this RTL with the cells' library models.
module views_rtl (input a, b, c, d, e, output y, z, w);
  assign y = ~((a & b) | c) ^ d;
  assign z = (a | ~e) & (b ^ c);
  assign w = ~(d & e);
endmodule
