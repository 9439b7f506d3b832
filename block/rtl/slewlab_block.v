// slewlab_block: a triple-redundant word and its voter, on the slewlab library.
//
// a, b, c are three copies of one WIDTH-bit word (as three flip-flops of a TMR
// register would hold it). y is the bitwise majority, err flags any copy that
// disagrees with the vote. The drive ladder passes y[0] through every buffer and
// inverter strength (synthesis would pick only the cells it needs, so these are
// instantiated and kept); nand2_2 / nor2_2 and the tie cells are instantiated
// for the same reason.
//
// Growing the block with the lab cells (a few lines each):
//   - voter: replace the `assign` in slewlab_block_vote by an instance of
//     slewlab_maj3_* (one per bit, (* keep *));
//   - TMR register: add clk, three voted flip-flops per bit in front of the
//     voter (instances with (* keep *): Yosys merges identical registers), and
//     give the bench a clock (tb/tb_block.v drives `clk` when the block has it).
module slewlab_block #(parameter WIDTH = 16) (
  input  [WIDTH-1:0] a, b, c,
  output [WIDTH-1:0] y,
  output             err,
  output             buf_out,   // y[0] through buf_1 -> buf_2 -> buf_4 -> buf_8
  output             inv_out,   // y[1] through inv_1 -> inv_2 -> inv_4 -> inv_8
  output             nand_out,  // !(y[2] & err) on nand2_2
  output             nor_out,   // !(y[3] | err) on nor2_2
  output             one,       // tiehi
  output             zero       // tielo
);
  wire [WIDTH-1:0] disagree;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : g_bit
      slewlab_block_vote vote (.a(a[i]), .b(b[i]), .c(c[i]), .y(y[i]), .disagree(disagree[i]));
    end
  endgenerate
  assign err = |disagree;

  wire b1, b2, b4, i1, i2, i4;
  (* keep *) slewlab_buf_1 keep_buf_1 (.A(y[0]), .X(b1));
  (* keep *) slewlab_buf_2 keep_buf_2 (.A(b1), .X(b2));
  (* keep *) slewlab_buf_4 keep_buf_4 (.A(b2), .X(b4));
  (* keep *) slewlab_buf_8 keep_buf_8 (.A(b4), .X(buf_out));
  (* keep *) slewlab_inv_1 keep_inv_1 (.A(y[1]), .Y(i1));
  (* keep *) slewlab_inv_2 keep_inv_2 (.A(i1), .Y(i2));
  (* keep *) slewlab_inv_4 keep_inv_4 (.A(i2), .Y(i4));
  (* keep *) slewlab_inv_8 keep_inv_8 (.A(i4), .Y(inv_out));
  (* keep *) slewlab_nand2_2 keep_nand2_2 (.A(y[2]), .B(err), .Y(nand_out));
  (* keep *) slewlab_nor2_2 keep_nor2_2 (.A(y[3]), .B(err), .Y(nor_out));
  (* keep *) slewlab_tiehi keep_tiehi (.HI(one));
  (* keep *) slewlab_tielo keep_tielo (.LO(zero));
endmodule

// One bit of the voter: majority and disagreement of three copies.
module slewlab_block_vote (input a, b, c, output y, output disagree);
  assign y = (a & b) | (b & c) | (a & c);
  assign disagree = (a ^ b) | (b ^ c);
endmodule
