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
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.68 / 2.14 | 141 / 140 | 107 / 103 | 26.7 / 22.1 | 0.00928 / 0.00923 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.86 / 14.2 | 134 / 129 | 43.9 / 57.7 | 152 / 205 | 0.0368 / 0.103 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.83 / 1.87 | 129 / 132 | 64.8 / 50.8 | 33.2 / 26.3 | 0.0139 / 0.0139 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.58 / 2.48 | 138 / 137 | 43.9 / 45.2 | 41.3 / 42.5 | 0.0138 / 0.0235 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.61 / 7.18 | 134 / 128 | 43.1 / 53.8 | 80.2 / 103 | 0.0183 / 0.0517 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.72 / 2.61 | 103 / 96.2 | 106 / 96.3 | 21.1 / 20.6 | 0.00464 / 0.0047 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 34.6 / 40.6 | 96 / 101 | 84.6 / 110 | 265 / 310 | 0.0277 / 0.0751 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.97 / 5 | 95.3 / 91.7 | 95.9 / 90.2 | 37.6 / 38.3 | 0.00928 / 0.00939 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 69.4 / 40.6 | 85.9 / 101 | 84.3 / 110 | 533 / 310 | 0.0543 / 0.0751 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 9.07 / 10.3 | 86.4 / 99.1 | 83.3 / 101 | 69 / 79.1 | 0.00911 / 0.0187 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.5 / 20.5 | 91.4 / 99.1 | 84.4 / 101 | 135 / 158 | 0.0138 / 0.0375 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 6.09 / 3.31 | 311 / 328 | 232 / 153 | 53.7 / 35.1 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 6.19 / 3.7 | 268 / 297 | 135 / 106 | 59.4 / 44 | 0.0209 / 0.0258 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.73 / 2.72 | 125 / 118 | 134 / 125 | 29.7 / 22.4 | 0.0069 / 0.00678 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.79 / 5.19 | 117 / 117 | 126 / 126 | 53.7 / 42 | 0.0138 / 0.0136 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 4.03 / 2.7 | 141 / 163 | 155 / 175 | 32.3 / 23.6 | 0.00639 / 0.00671 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.82 / 4.9 | 141 / 161 | 158 / 170 | 61.1 / 43.5 | 0.0128 / 0.0134 |
| ratio ours/kit | | 1.56 | 1.16 | 0.96 | 0.97 | 1.11 | 0.69 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.57 | 140 / 122 | 103 / 84.6 |
| sky130_fd_sc_hd__buf_16 | 56.9 | 129 / 140 | 57.7 / 64.3 |
| sky130_fd_sc_hd__buf_2 | 7.5 | 132 / 120 | 50.8 / 41.7 |
| sky130_fd_sc_hd__buf_4 | 9.93 | 137 / 125 | 45.2 / 37.8 |
| sky130_fd_sc_hd__buf_8 | 28.7 | 128 / 122 | 53.8 / 48.3 |
| sky130_fd_sc_hd__inv_1 | 10.4 | 96.2 / 78.9 | 96.3 / 73.9 |
| sky130_fd_sc_hd__inv_16 | 162 | 101 / 107 | 110 / 112 |
| sky130_fd_sc_hd__inv_2 | 20 | 91.7 / 78 | 90.2 / 72.6 |
| sky130_fd_sc_hd__inv_16 | 162 | 101 / 107 | 110 / 112 |
| sky130_fd_sc_hd__inv_4 | 41.2 | 99.1 / 87.6 | 101 / 85.5 |
| sky130_fd_sc_hd__inv_8 | 82.1 | 99.1 / 93.3 | 101 / 91.4 |
| sky130_fd_sc_hd__maj3_1 | 13.2 | 328 / 314 | 153 / 128 |
| sky130_fd_sc_hd__maj3_2 | 14.8 | 297 / 285 | 106 / 88.9 |
| sky130_fd_sc_hd__nand2_1 | 10.9 | 118 / 97 | 125 / 96.4 |
| sky130_fd_sc_hd__nand2_2 | 20.8 | 117 / 101 | 126 / 103 |
| sky130_fd_sc_hd__nor2_1 | 10.8 | 163 / 133 | 175 / 135 |
| sky130_fd_sc_hd__nor2_2 | 19.6 | 161 / 143 | 170 / 144 |
| ratio bench/lib | | 1.09 | 1.16 |

## ss_100C_1v60

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.64 / 2.1 | 196 / 197 | 147 / 145 | 21.2 / 17.5 | 0.013 / 0.0119 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.67 / 13.9 | 179 / 175 | 57.8 / 76.8 | 120 / 162 | 0.069 / 0.131 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.79 / 1.83 | 179 / 191 | 88.8 / 70.7 | 26.3 / 20.7 | 0.016 / 0.0169 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.54 / 2.43 | 192 / 192 | 59.7 / 62.1 | 32.6 / 33.6 | 0.0189 / 0.0316 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.52 / 7.03 | 182 / 176 | 57.7 / 72.8 | 63.5 / 81.2 | 0.0417 / 0.0673 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.67 / 2.56 | 138 / 128 | 146 / 133 | 16.6 / 16.2 | 0.00651 / 0.00773 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 33.9 / 39.7 | 120 / 132 | 111 / 145 | 207 / 243 | 0.0566 / 0.0953 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.88 / 4.9 | 126 / 121 | 131 / 124 | 29.5 / 30 | 0.00951 / 0.0119 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 67.8 / 39.7 | 109 / 132 | 111 / 145 | 417 / 243 | 0.112 / 0.0953 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.87 / 10.1 | 112 / 131 | 111 / 136 | 54 / 61.9 | 0.0124 / 0.0238 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.1 / 20.1 | 115 / 131 | 111 / 137 | 106 / 124 | 0.0324 / 0.0476 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 6 / 3.21 | 448 / 525 | 319 / 217 | 40.6 / 26.8 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 6.09 / 3.61 | 391 / 463 | 187 / 150 | 46.7 / 34 | 0.0221 / 0.0275 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.65 / 2.66 | 170 / 165 | 187 / 181 | 23.3 / 17.6 | 0.0101 / 0.00922 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.64 / 5.09 | 158 / 162 | 173 / 178 | 42.1 / 33 | 0.0183 / 0.0173 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.96 / 2.65 | 195 / 228 | 217 / 247 | 25.3 / 18 | 0.0103 / 0.00963 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.68 / 4.8 | 192 / 221 | 217 / 236 | 47.8 / 33.2 | 0.0164 / 0.0172 |
| ratio ours/kit | | 1.56 | 1.16 | 0.94 | 0.96 | 1.12 | 0.81 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ss_100C_1v60.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.39 | 197 / 207 | 145 / 143 |
| sky130_fd_sc_hd__buf_16 | 55.7 | 175 / 227 | 76.8 / 97.1 |
| sky130_fd_sc_hd__buf_2 | 7.32 | 191 / 213 | 70.7 / 71.8 |
| sky130_fd_sc_hd__buf_4 | 9.73 | 192 / 216 | 62.1 / 63.7 |
| sky130_fd_sc_hd__buf_8 | 28.1 | 176 / 204 | 72.8 / 77.8 |
| sky130_fd_sc_hd__inv_1 | 10.2 | 128 / 119 | 133 / 120 |
| sky130_fd_sc_hd__inv_16 | 159 | 132 / 159 | 145 / 170 |
| sky130_fd_sc_hd__inv_2 | 19.6 | 121 / 121 | 124 / 120 |
| sky130_fd_sc_hd__inv_16 | 159 | 132 / 159 | 145 / 170 |
| sky130_fd_sc_hd__inv_4 | 40.4 | 131 / 134 | 136 / 138 |
| sky130_fd_sc_hd__inv_8 | 80.4 | 131 / 141 | 137 / 146 |
| sky130_fd_sc_hd__maj3_1 | 12.8 | 525 / 639 | 217 / 237 |
| sky130_fd_sc_hd__maj3_2 | 14.4 | 463 / 567 | 150 / 167 |
| sky130_fd_sc_hd__nand2_1 | 10.7 | 165 / 170 | 181 / 182 |
| sky130_fd_sc_hd__nand2_2 | 20.4 | 162 / 172 | 178 / 185 |
| sky130_fd_sc_hd__nor2_1 | 10.6 | 228 / 218 | 247 / 229 |
| sky130_fd_sc_hd__nor2_2 | 19.2 | 221 / 229 | 236 / 236 |
| ratio bench/lib | | 0.91 | 0.96 |

## ff_n40C_1v95

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.72 / 2.18 | 115 / 111 | 89.3 / 84.1 | 31.2 / 25.9 | 0.0168 / 0.016 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 9 / 14.5 | 113 / 106 | 38.5 / 49.8 | 179 / 240 | 0.0492 / 0.188 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.87 / 1.91 | 104 / 101 | 54.5 / 42.3 | 38.7 / 30.8 | 0.0253 / 0.0245 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.62 / 2.52 | 112 / 111 | 37.4 / 38.5 | 48.4 / 49.6 | 0.0223 / 0.0427 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.68 / 7.3 | 113 / 104 | 37.4 / 45.8 | 93.9 / 120 | 0.0245 / 0.0938 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.75 / 2.65 | 86.2 / 81.6 | 89 / 82.6 | 24.8 / 24.3 | 0.00842 / 0.00853 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 35.2 / 41.2 | 86.3 / 87.2 | 75 / 96.2 | 313 / 366 | 0.0354 / 0.136 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 5.04 / 5.08 | 79.9 / 78.2 | 81.4 / 78 | 44.4 / 45.1 | 0.0168 / 0.0171 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 70.6 / 41.2 | 76.3 / 87.2 | 74.9 / 96.2 | 630 / 366 | 0.0695 / 0.136 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 9.22 / 10.5 | 75.3 / 84.4 | 72.7 / 87 | 81.4 / 93.3 | 0.0138 / 0.0341 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.7 / 20.8 | 81.4 / 84.4 | 74.8 / 87.1 | 159 / 187 | 0.0176 / 0.0682 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 6.16 / 3.38 | 246 / 239 | 194 / 127 | 63.3 / 41.5 | 0.0265 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 6.25 / 3.76 | 207 / 215 | 113 / 85.6 | 69.8 / 52 | 0.0349 / 0.041 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.79 / 2.76 | 105 / 95.8 | 113 / 101 | 34.9 / 26.3 | 0.0109 / 0.0109 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.92 / 5.27 | 98.9 / 96.6 | 107 / 103 | 63.3 / 49.4 | 0.0217 / 0.0219 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 4.08 / 2.74 | 116 / 132 | 128 / 143 | 38 / 27.7 | 0.00918 / 0.0109 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.91 / 4.98 | 117 / 131 | 132 / 141 | 72.1 / 51.3 | 0.0184 / 0.0217 |
| ratio ours/kit | | 1.56 | 1.15 | 0.99 | 0.99 | 1.11 | 0.61 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ff_n40C_1v95.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.71 | 111 / 86.9 | 84.1 / 62 |
| sky130_fd_sc_hd__buf_16 | 57.8 | 106 / 102 | 49.8 / 50.8 |
| sky130_fd_sc_hd__buf_2 | 7.63 | 101 / 82.9 | 42.3 / 30.6 |
| sky130_fd_sc_hd__buf_4 | 10.1 | 111 / 86.9 | 38.5 / 28.1 |
| sky130_fd_sc_hd__buf_8 | 29.2 | 104 / 86.7 | 45.8 / 36.6 |
| sky130_fd_sc_hd__inv_1 | 10.6 | 81.6 / 60.1 | 82.6 / 55.7 |
| sky130_fd_sc_hd__inv_16 | 165 | 87.2 / 83.5 | 96.2 / 89.6 |
| sky130_fd_sc_hd__inv_2 | 20.3 | 78.2 / 59.5 | 78 / 55.9 |
| sky130_fd_sc_hd__inv_16 | 165 | 87.2 / 83.5 | 96.2 / 89.6 |
| sky130_fd_sc_hd__inv_4 | 41.8 | 84.4 / 66.9 | 87 / 66.7 |
| sky130_fd_sc_hd__inv_8 | 83.4 | 84.4 / 71.1 | 87.1 / 70.6 |
| sky130_fd_sc_hd__maj3_1 | 13.5 | 239 / 200 | 127 / 97.6 |
| sky130_fd_sc_hd__maj3_2 | 15 | 215 / 180 | 85.6 / 66.2 |
| sky130_fd_sc_hd__nand2_1 | 11 | 95.8 / 69.8 | 101 / 67.5 |
| sky130_fd_sc_hd__nand2_2 | 21.1 | 96.6 / 74.1 | 103 / 74.2 |
| sky130_fd_sc_hd__nor2_1 | 11 | 132 / 95.4 | 143 / 97.3 |
| sky130_fd_sc_hd__nor2_2 | 19.9 | 131 / 104 | 141 / 106 |
| ratio bench/lib | | 1.23 | 1.30 |

## tt_025C_1v80, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 6.09 / 3.31 | 311 / 328 | 232 / 153 | 53.7 / 35.1 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 6.02 / 3.19 | 313 / 320 | 229 / 150 | 54.5 / 33.6 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 3.36 / 3.99 | 233 / 364 | 148 / 172 | 36.2 / 39.3 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 6.19 / 3.7 | 268 / 297 | 135 / 106 | 59.4 / 44 | 0.0209 / 0.0258 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 6.49 / 3.74 | 275 / 287 | 139 / 108 | 62.5 / 43.1 | 0.0209 / 0.0258 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 3.36 / 4.43 | 214 / 313 | 92.8 / 116 | 40.7 / 47.9 | 0.0209 / 0.0258 |

## ss_100C_1v60, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 6 / 3.21 | 448 / 525 | 319 / 217 | 40.6 / 26.8 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.93 / 3.09 | 451 / 515 | 316 / 214 | 41.3 / 25.7 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 3.31 / 3.89 | 340 / 584 | 205 / 243 | 28.5 / 30.1 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 6.09 / 3.61 | 391 / 463 | 187 / 150 | 46.7 / 34 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 6.4 / 3.64 | 402 / 446 | 192 / 154 | 49.1 / 33.4 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 3.31 / 4.34 | 317 / 483 | 130 / 165 | 32.1 / 37.3 | 0.0221 / 0.0275 |

## ff_n40C_1v95, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 6.16 / 3.38 | 246 / 239 | 194 / 127 | 63.3 / 41.5 | 0.0265 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 6.08 / 3.27 | 247 / 233 | 192 / 124 | 64.1 / 39.7 | 0.0265 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 3.39 / 4.07 | 180 / 265 | 123 / 144 | 42.3 / 46.2 | 0.0265 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 6.25 / 3.76 | 207 / 215 | 113 / 85.6 | 69.8 / 52 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 6.55 / 3.81 | 212 / 208 | 116 / 87.1 | 73.5 / 50.9 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 3.39 / 4.5 | 163 / 226 | 76.4 / 95.1 | 47.8 / 56.4 | 0.0349 / 0.041 |
