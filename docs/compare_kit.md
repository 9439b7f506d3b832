# slewlab row cells against sky130_fd_sc_hd

Regenerate with `slewlab compare` (writes this file). Both cells of a row are
extracted with Magic (R+C) and simulated with ngspice the same way: input A, 50 ps (20-80 %) input slew,
load = 4 x the cell's own input capacitance (FO4). Cin: input charge / VDD (mean of
rise and fall). Delay: mean of rise and fall, 50-50. Transition: mean, 20-80. Energy:
VPWR energy per output transition, load included (mean of rise and fall). Leakage:
mean over the input states. Area: placement boundary. Ratio row: geometric mean of
ours/kit over the cells.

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
