// slewlab_block: a triple-redundant register and its voter, on the slewlab library.
//
// a, b, c are three copies of one WIDTH-bit word, each copy registered on the rising
// edge of clk in its own slewlab_dff_1 flip-flops (a TMR register: the instances are
// kept, because Yosys merges identical registers even with keep on a reg). y is the
// bitwise majority of the registered copies. err flags a registered copy that disagreed
// with the vote, one cycle later: the 48-input disagreement is registered in its own
// slewlab_dff_1 (the flip-flop's clock-to-Q and the clock tree leave too little of the
// period for the whole disagreement tree before an output). err_q is err through a
// slewlab_dlat_1 transparent while err_en = 1: it follows the flag, and err_en = 0
// freezes the last flag for a reader; err_qh is the same through lab 5's DICE latch
// (slewlab_dicelat_1), the copy a strike on one storage node cannot change.
// y_dice and y_tmr are the vote's two top bits one cycle later, in the library's
// hardened flip-flops: slewlab_dicedff_1 (two DICE latches) and slewlab_tmrdff_1 (three
// of it and a majority gate). Both are wider than the tap pitch and hold their own taps;
// the flow places them FIXED before the row's taps (block/platform/tapcell.tcl).
// The drive ladder passes y[0] through every buffer and inverter strength (synthesis
// would pick only the cells it needs, so these are instantiated and kept); nand2_2 /
// nor2_2 and the tie cells are instantiated for the same reason.
//
// The vote is the lab 3 mirror MAJ3 (maj3_2 on bit 0, maj3_1 on the others, kept); bit 0 is
// voted a second time by lab 4's voter with its buffer chain (slewlab_voter_38) on vote_out.
// The gate-level bench (src/slewlab/block/gatesim.py) clocks clk because the block has it;
// constraint.sdc puts the clock on the clk port.
module slewlab_block #(parameter WIDTH = 16) (
  input              clk,
  input  [WIDTH-1:0] a, b, c,   // the three copies, registered on the rising edge of clk
  input              err_en,    // err_q follows err while 1, holds while 0 (dlat_1 GATE)
  output [WIDTH-1:0] y,
  output             err,       // the disagreement of the copies held one cycle earlier
  output             err_q,     // err through the latch
  output             err_qh,    // err through the DICE latch (hardened copy of err_q)
  output             y_dice,    // y[WIDTH-2], registered in the DICE flip-flop
  output             y_tmr,     // y[WIDTH-1], registered in the voted flip-flop
  output             buf_out,   // y[0], registered, through buf_1 -> buf_2 -> buf_4 -> buf_8 -> buf_16
  output             inv_out,   // y[1] through inv_1 -> inv_2 -> inv_4 -> inv_8 -> inv_16 -> inv_32
  output             nand_out,  // !(y[2] & err) on nand2_2
  output             nor_out,   // !(y[3] | err) on nor2_2
  output             vote_out,  // bit 0 voted again by lab 4's voter (MAJ3 + N = 4 chain, 38x)
  output             one,       // tiehi
  output             zero       // tielo
);
  wire [WIDTH-1:0] disagree, qa, qb, qc;
  wire             any_disagree;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : g_bit
      // the TMR register: one flip-flop per copy and bit
      (* keep *) slewlab_dff_1 keep_dff_a (.CLK(clk), .D(a[i]), .Q(qa[i]));
      (* keep *) slewlab_dff_1 keep_dff_b (.CLK(clk), .D(b[i]), .Q(qb[i]));
      (* keep *) slewlab_dff_1 keep_dff_c (.CLK(clk), .D(c[i]), .Q(qc[i]));
      if (i == 0) begin : g_maj2
        (* keep *) slewlab_maj3_2 keep_maj (.A(qa[i]), .B(qb[i]), .C(qc[i]), .X(y[i]));
      end else begin : g_maj1
        (* keep *) slewlab_maj3_1 keep_maj (.A(qa[i]), .B(qb[i]), .C(qc[i]), .X(y[i]));
      end
      slewlab_block_disagree dis (.a(qa[i]), .b(qb[i]), .c(qc[i]), .disagree(disagree[i]));
    end
  endgenerate
  assign any_disagree = |disagree;
  // kept, but not named keep_*: the keep_* instances are dont_touch (designs/dont_touch.tcl)
  // and CTS must connect these clock pins to its tree
  (* keep *) slewlab_dff_1 seq_dff_err (.CLK(clk), .D(any_disagree), .Q(err));
  (* keep *) slewlab_dlat_1 seq_dlat_err (.D(err), .GATE(err_en), .Q(err_q));
  (* keep *) slewlab_dicelat_1 seq_dicelat_err (.D(err), .GATE(err_en), .Q(err_qh));
  // the self-tapped flip-flops (kept, not keep_*: CTS connects their clock pins); the
  // flow defines SLEWLAB_USE_<cell> for each one the library has built (a block cell,
  // block/checks.py), and slewlab_dff_1 holds the bit of one that is not built yet
`ifdef SLEWLAB_USE_DICEDFF_1
  (* keep *) slewlab_dicedff_1 seq_dicedff_y (.CLK(clk), .D(y[WIDTH-2]), .Q(y_dice));
`else
  (* keep *) slewlab_dff_1 seq_dicedff_y (.CLK(clk), .D(y[WIDTH-2]), .Q(y_dice));
`endif
`ifdef SLEWLAB_USE_TMRDFF_1
  (* keep *) slewlab_tmrdff_1 seq_tmrdff_y (.CLK(clk), .D(y[WIDTH-1]), .Q(y_tmr));
`else
  (* keep *) slewlab_dff_1 seq_tmrdff_y (.CLK(clk), .D(y[WIDTH-1]), .Q(y_tmr));
`endif

  wire y0_r, b1, b2, b4, b8, i1, i2, i4, i8, i16;
  // the buffer ladder starts from its own flip-flop (y[0] one cycle later): from the vote,
  // flip-flop, voter and five kept buffers left the ss corner 0.07 ns short of the period
  (* keep *) slewlab_dff_1 seq_dff_ladder (.CLK(clk), .D(y[0]), .Q(y0_r));
  (* keep *) slewlab_buf_1 keep_buf_1 (.A(y0_r), .X(b1));
  (* keep *) slewlab_buf_2 keep_buf_2 (.A(b1), .X(b2));
  (* keep *) slewlab_buf_4 keep_buf_4 (.A(b2), .X(b4));
  (* keep *) slewlab_buf_8 keep_buf_8 (.A(b4), .X(b8));
  (* keep *) slewlab_buf_16 keep_buf_16 (.A(b8), .X(buf_out));
  (* keep *) slewlab_inv_1 keep_inv_1 (.A(y[1]), .Y(i1));
  (* keep *) slewlab_inv_2 keep_inv_2 (.A(i1), .Y(i2));
  (* keep *) slewlab_inv_4 keep_inv_4 (.A(i2), .Y(i4));
  (* keep *) slewlab_inv_8 keep_inv_8 (.A(i4), .Y(i8));
  (* keep *) slewlab_inv_16 keep_inv_16 (.A(i8), .Y(i16));
  (* keep *) slewlab_inv_32 keep_inv_32 (.A(i16), .Y(inv_out));
  (* keep *) slewlab_nand2_2 keep_nand2_2 (.A(y[2]), .B(err), .Y(nand_out));
  (* keep *) slewlab_nor2_2 keep_nor2_2 (.A(y[3]), .B(err), .Y(nor_out));
  (* keep *) slewlab_voter_38 keep_voter (.A(qa[0]), .B(qb[0]), .C(qc[0]), .X(vote_out));
  (* keep *) slewlab_tiehi keep_tiehi (.HI(one));
  (* keep *) slewlab_tielo keep_tielo (.LO(zero));
endmodule

// One bit of the disagreement flag: any copy differs.
module slewlab_block_disagree (input a, b, c, output disagree);
  assign disagree = (a ^ b) | (b ^ c);
endmodule
