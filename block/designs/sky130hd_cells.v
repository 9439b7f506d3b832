// The RTL's kept slewlab cells on the kit's platform: each maps to the kit cell of the
// same function and drive, so both blocks carry the same drive ladder.
module slewlab_buf_1 (input A, output X); (* keep *) sky130_fd_sc_hd__buf_1 u (.A(A), .X(X)); endmodule
module slewlab_buf_2 (input A, output X); (* keep *) sky130_fd_sc_hd__buf_2 u (.A(A), .X(X)); endmodule
module slewlab_buf_4 (input A, output X); (* keep *) sky130_fd_sc_hd__buf_4 u (.A(A), .X(X)); endmodule
module slewlab_buf_8 (input A, output X); (* keep *) sky130_fd_sc_hd__buf_8 u (.A(A), .X(X)); endmodule
module slewlab_inv_1 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_1 u (.A(A), .Y(Y)); endmodule
module slewlab_inv_2 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_2 u (.A(A), .Y(Y)); endmodule
module slewlab_inv_4 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_4 u (.A(A), .Y(Y)); endmodule
module slewlab_inv_8 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_8 u (.A(A), .Y(Y)); endmodule
module slewlab_nand2_2 (input A, B, output Y); (* keep *) sky130_fd_sc_hd__nand2_2 u (.A(A), .B(B), .Y(Y)); endmodule
module slewlab_nor2_2 (input A, B, output Y); (* keep *) sky130_fd_sc_hd__nor2_2 u (.A(A), .B(B), .Y(Y)); endmodule
module slewlab_tiehi (output HI); (* keep *) sky130_fd_sc_hd__conb_1 u (.HI(HI), .LO()); endmodule
module slewlab_tielo (output LO); (* keep *) sky130_fd_sc_hd__conb_1 u (.HI(), .LO(LO)); endmodule
module slewlab_buf_16 (input A, output X); (* keep *) sky130_fd_sc_hd__buf_16 u (.A(A), .X(X)); endmodule
module slewlab_inv_16 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_16 u (.A(A), .Y(Y)); endmodule
// the kit's largest inverter is 16x: our 32x maps to it (the nearest drive)
module slewlab_inv_32 (input A, output Y); (* keep *) sky130_fd_sc_hd__inv_16 u (.A(A), .Y(Y)); endmodule
module slewlab_maj3_1 (input A, B, C, output X); (* keep *) sky130_fd_sc_hd__maj3_1 u (.A(A), .B(B), .C(C), .X(X)); endmodule
module slewlab_maj3_2 (input A, B, C, output X); (* keep *) sky130_fd_sc_hd__maj3_2 u (.A(A), .B(B), .C(C), .X(X)); endmodule
// lab 4's voter (MAJ3 + a 38x chain): the kit's strongest majority gate
module slewlab_voter_38 (input A, B, C, output X); (* keep *) sky130_fd_sc_hd__maj3_4 u (.A(A), .B(B), .C(C), .X(X)); endmodule
// the sequential cells: flip-flop and transparent-high latch of the same drive
module slewlab_dff_1 (input CLK, D, output Q); (* keep *) sky130_fd_sc_hd__dfxtp_1 u (.CLK(CLK), .D(D), .Q(Q)); endmodule
module slewlab_dlat_1 (input D, GATE, output Q); (* keep *) sky130_fd_sc_hd__dlxtp_1 u (.D(D), .GATE(GATE), .Q(Q)); endmodule
// the kit has no DICE latch: its plain latch stands in
module slewlab_dicelat_1 (input D, GATE, output Q); (* keep *) sky130_fd_sc_hd__dlxtp_1 u (.D(D), .GATE(GATE), .Q(Q)); endmodule
// the kit has no DICE or voted flip-flop: its dfxtp_1 stands in for the DICE one, three
// dfxtp_1 and a maj3_1 (kept: Yosys merges identical registers) for the voted one
module slewlab_dicedff_1 (input CLK, D, output Q); (* keep *) sky130_fd_sc_hd__dfxtp_1 u (.CLK(CLK), .D(D), .Q(Q)); endmodule
module slewlab_tmrdff_1 (input CLK, D, output Q);
  wire qa, qb, qc;
  (* keep *) sky130_fd_sc_hd__dfxtp_1 ua (.CLK(CLK), .D(D), .Q(qa));
  (* keep *) sky130_fd_sc_hd__dfxtp_1 ub (.CLK(CLK), .D(D), .Q(qb));
  (* keep *) sky130_fd_sc_hd__dfxtp_1 uc (.CLK(CLK), .D(D), .Q(qc));
  (* keep *) sky130_fd_sc_hd__maj3_1 uv (.A(qa), .B(qb), .C(qc), .X(Q));
endmodule
