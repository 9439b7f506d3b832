# slewlab row cells against sky130_fd_sc_hd

Regenerate with `slewlab compare` (writes this file). Both cells of a row are
extracted with Magic (R+C) and simulated with ngspice the same way: input A, 50 ps (20-80 %) input slew,
load = 4 x the cell's own input capacitance (FO4). Cin: input charge / VDD (mean of
rise and fall). Delay: mean of rise and fall, 50-50. Transition: mean, 20-80. Energy:
VPWR energy per output transition, load included (mean of rise and fall). Leakage:
mean over the input states. Area: placement boundary. Ratio row: geometric mean of
ours/kit over the cells.

Below each table, the bench run on the kit cell is set against the kit's own Liberty
file at that corner: the bench/lib ratio shows how far our bench (Magic R+C extraction
of the kit's GDS, today's models) is from the kit's published numbers. The ours/kit
ratios compare like with like (the same bench on both cells).

## tt_025C_1v80

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 10 / 3.75 | 3.03 / 2.14 | 156 / 140 | 120 / 103 | 30.9 / 22.1 | 0.00929 / 0.00923 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 12.5 / 5 | 2.93 / 1.87 | 131 / 132 | 65.1 / 50.8 | 35.4 / 26.3 | 0.00919 / 0.0139 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 15 / 7.51 | 3.02 / 2.48 | 157 / 137 | 56.6 / 45.2 | 52.5 / 42.5 | 0.0138 / 0.0235 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 17.5 / 15 | 4.71 / 7.18 | 135 / 128 | 43.1 / 53.8 | 82.3 / 103 | 0.0228 / 0.0517 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 3.06 / 2.61 | 113 / 96.2 | 118 / 96.3 | 24.2 / 20.6 | 0.00464 / 0.0047 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.91 / 5 | 94 / 91.7 | 91.4 / 90.2 | 38.7 / 38.3 | 0.00456 / 0.00939 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 10 / 6.26 | 9.46 / 10.3 | 89.9 / 99.1 | 86.4 / 101 | 72 / 79.1 | 0.00911 / 0.0187 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 15 / 11.3 | 19.2 / 20.5 | 94.8 / 99.1 | 93.8 / 101 | 147 / 158 | 0.0182 / 0.0375 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 10 / 3.75 | 4.22 / 2.72 | 135 / 118 | 148 / 125 | 33.7 / 22.4 | 0.00689 / 0.00678 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 15 / 6.26 | 8.8 / 5.19 | 149 / 117 | 166 / 126 | 71.7 / 42 | 0.0138 / 0.0136 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 10 / 3.75 | 4.41 / 2.7 | 153 / 163 | 168 / 175 | 35.5 / 23.6 | 0.00638 / 0.00671 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 17.5 / 6.26 | 8.36 / 4.9 | 156 / 161 | 174 / 170 | 68.6 / 43.5 | 0.0128 / 0.0134 |
| ratio ours/kit | | 2.07 | 1.24 | 1.05 | 1.07 | 1.22 | 0.72 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.57 | 140 / 122 | 103 / 84.6 |
| sky130_fd_sc_hd__buf_2 | 7.5 | 132 / 120 | 50.8 / 41.7 |
| sky130_fd_sc_hd__buf_4 | 9.93 | 137 / 125 | 45.2 / 37.8 |
| sky130_fd_sc_hd__buf_8 | 28.7 | 128 / 122 | 53.8 / 48.3 |
| sky130_fd_sc_hd__inv_1 | 10.4 | 96.2 / 78.9 | 96.3 / 73.9 |
| sky130_fd_sc_hd__inv_2 | 20 | 91.7 / 78 | 90.2 / 72.6 |
| sky130_fd_sc_hd__inv_4 | 41.2 | 99.1 / 87.6 | 101 / 85.5 |
| sky130_fd_sc_hd__inv_8 | 82.1 | 99.1 / 93.3 | 101 / 91.4 |
| sky130_fd_sc_hd__nand2_1 | 10.9 | 118 / 97 | 125 / 96.4 |
| sky130_fd_sc_hd__nand2_2 | 20.8 | 117 / 101 | 126 / 103 |
| sky130_fd_sc_hd__nor2_1 | 10.8 | 163 / 133 | 175 / 135 |
| sky130_fd_sc_hd__nor2_2 | 19.6 | 161 / 143 | 170 / 144 |
| ratio bench/lib | | 1.14 | 1.21 |

## ss_100C_1v60

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 10 / 3.75 | 2.98 / 2.1 | 217 / 197 | 166 / 145 | 24.5 / 17.5 | 0.0134 / 0.0119 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 12.5 / 5 | 2.88 / 1.83 | 180 / 191 | 88.7 / 70.7 | 28.1 / 20.7 | 0.0162 / 0.0169 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 15 / 7.51 | 2.97 / 2.43 | 220 / 192 | 77.6 / 62.1 | 41.6 / 33.6 | 0.0258 / 0.0316 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 17.5 / 15 | 4.61 / 7.03 | 185 / 176 | 58.4 / 72.8 | 65.2 / 81.2 | 0.0347 / 0.0673 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 3.01 / 2.56 | 152 / 128 | 164 / 133 | 19 / 16.2 | 0.00668 / 0.00773 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.82 / 4.9 | 122 / 121 | 124 / 124 | 30.4 / 30 | 0.00957 / 0.0119 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 10 / 6.26 | 9.27 / 10.1 | 116 / 131 | 116 / 136 | 56.4 / 61.9 | 0.0126 / 0.0238 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 15 / 11.3 | 18.8 / 20.1 | 122 / 131 | 124 / 137 | 115 / 124 | 0.0252 / 0.0476 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 10 / 3.75 | 4.15 / 2.66 | 185 / 165 | 207 / 181 | 26.5 / 17.6 | 0.0104 / 0.00922 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 15 / 6.26 | 8.66 / 5.09 | 203 / 162 | 230 / 178 | 56.1 / 33 | 0.0201 / 0.0173 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 10 / 3.75 | 4.35 / 2.65 | 211 / 228 | 237 / 247 | 27.8 / 18 | 0.0105 / 0.00963 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 17.5 / 6.26 | 8.22 / 4.8 | 213 / 221 | 241 / 236 | 53.7 / 33.2 | 0.0174 / 0.0172 |
| ratio ours/kit | | 2.07 | 1.24 | 1.04 | 1.06 | 1.23 | 0.84 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ss_100C_1v60.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.39 | 197 / 207 | 145 / 143 |
| sky130_fd_sc_hd__buf_2 | 7.32 | 191 / 213 | 70.7 / 71.8 |
| sky130_fd_sc_hd__buf_4 | 9.73 | 192 / 216 | 62.1 / 63.7 |
| sky130_fd_sc_hd__buf_8 | 28.1 | 176 / 204 | 72.8 / 77.8 |
| sky130_fd_sc_hd__inv_1 | 10.2 | 128 / 119 | 133 / 120 |
| sky130_fd_sc_hd__inv_2 | 19.6 | 121 / 121 | 124 / 120 |
| sky130_fd_sc_hd__inv_4 | 40.4 | 131 / 134 | 136 / 138 |
| sky130_fd_sc_hd__inv_8 | 80.4 | 131 / 141 | 137 / 146 |
| sky130_fd_sc_hd__nand2_1 | 10.7 | 165 / 170 | 181 / 182 |
| sky130_fd_sc_hd__nand2_2 | 20.4 | 162 / 172 | 178 / 185 |
| sky130_fd_sc_hd__nor2_1 | 10.6 | 228 / 218 | 247 / 229 |
| sky130_fd_sc_hd__nor2_2 | 19.2 | 221 / 229 | 236 / 236 |
| ratio bench/lib | | 0.96 | 1.00 |

## ff_n40C_1v95

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 10 / 3.75 | 3.06 / 2.18 | 127 / 111 | 100 / 84.1 | 36 / 25.9 | 0.0168 / 0.016 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 12.5 / 5 | 2.97 / 1.91 | 107 / 101 | 55.5 / 42.3 | 41.2 / 30.8 | 0.0153 / 0.0245 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 15 / 7.51 | 3.05 / 2.52 | 128 / 111 | 48 / 38.5 | 61.1 / 49.6 | 0.0223 / 0.0427 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 17.5 / 15 | 4.78 / 7.3 | 113 / 104 | 36.9 / 45.8 | 96.2 / 120 | 0.0346 / 0.0938 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 3.09 / 2.65 | 94.1 / 81.6 | 99.1 / 82.6 | 28.4 / 24.3 | 0.00843 / 0.00853 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.99 / 5.08 | 81.7 / 78.2 | 78.9 / 78 | 45.5 / 45.1 | 0.00692 / 0.0171 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 10 / 6.26 | 9.61 / 10.5 | 78.6 / 84.4 | 75.3 / 87 | 84.9 / 93.3 | 0.0138 / 0.0341 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 15 / 11.3 | 19.5 / 20.8 | 83 / 84.4 | 82 / 87.1 | 173 / 187 | 0.0277 / 0.0682 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 10 / 3.75 | 4.28 / 2.76 | 114 / 95.8 | 124 / 101 | 39.6 / 26.3 | 0.0109 / 0.0109 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 15 / 6.26 | 8.93 / 5.27 | 126 / 96.6 | 140 / 103 | 84.3 / 49.4 | 0.0217 / 0.0219 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 10 / 3.75 | 4.46 / 2.74 | 125 / 132 | 139 / 143 | 41.7 / 27.7 | 0.00918 / 0.0109 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 17.5 / 6.26 | 8.46 / 4.98 | 129 / 131 | 145 / 141 | 80.7 / 51.3 | 0.0184 / 0.0217 |
| ratio ours/kit | | 2.07 | 1.23 | 1.08 | 1.08 | 1.22 | 0.65 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ff_n40C_1v95.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.71 | 111 / 86.9 | 84.1 / 62 |
| sky130_fd_sc_hd__buf_2 | 7.63 | 101 / 82.9 | 42.3 / 30.6 |
| sky130_fd_sc_hd__buf_4 | 10.1 | 111 / 86.9 | 38.5 / 28.1 |
| sky130_fd_sc_hd__buf_8 | 29.2 | 104 / 86.7 | 45.8 / 36.6 |
| sky130_fd_sc_hd__inv_1 | 10.6 | 81.6 / 60.1 | 82.6 / 55.7 |
| sky130_fd_sc_hd__inv_2 | 20.3 | 78.2 / 59.5 | 78 / 55.9 |
| sky130_fd_sc_hd__inv_4 | 41.8 | 84.4 / 66.9 | 87 / 66.7 |
| sky130_fd_sc_hd__inv_8 | 83.4 | 84.4 / 71.1 | 87.1 / 70.6 |
| sky130_fd_sc_hd__nand2_1 | 11 | 95.8 / 69.8 | 101 / 67.5 |
| sky130_fd_sc_hd__nand2_2 | 21.1 | 96.6 / 74.1 | 103 / 74.2 |
| sky130_fd_sc_hd__nor2_1 | 11 | 132 / 95.4 | 143 / 97.3 |
| sky130_fd_sc_hd__nor2_2 | 19.9 | 131 / 104 | 141 / 106 |
| ratio bench/lib | | 1.28 | 1.37 |
