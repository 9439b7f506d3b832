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
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.65 / 2.14 | 142 / 140 | 106 / 103 | 26.9 / 22.1 | 0.00928 / 0.00923 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.65 / 14.2 | 136 / 129 | 43.6 / 57.7 | 150 / 205 | 0.0368 / 0.103 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.65 / 1.87 | 127 / 132 | 61.7 / 50.8 | 32.3 / 26.3 | 0.0139 / 0.0139 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.4 / 2.48 | 137 / 137 | 42.2 / 45.2 | 40.1 / 42.5 | 0.0137 / 0.0235 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.42 / 7.18 | 135 / 128 | 42.3 / 53.8 | 78.9 / 103 | 0.0183 / 0.0517 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.52 / 2.61 | 93.6 / 96.2 | 92.5 / 96.3 | 19.6 / 20.6 | 0.00464 / 0.0047 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 34.7 / 40.6 | 96.1 / 101 | 84.7 / 110 | 265 / 310 | 0.0277 / 0.0752 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.76 / 5 | 93.1 / 91.7 | 91.5 / 90.2 | 36.1 / 38.3 | 0.00928 / 0.00939 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 69.1 / 40.6 | 116 / 101 | 91 / 110 | 526 / 310 | 0.0553 / 0.0752 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.86 / 10.3 | 87.2 / 99.1 | 81.6 / 101 | 67.5 / 79.1 | 0.00911 / 0.0188 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.5 / 20.5 | 91.4 / 99.1 | 84.4 / 101 | 135 / 158 | 0.0138 / 0.0376 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.81 / 3.31 | 296 / 328 | 217 / 153 | 51.1 / 35.1 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5.75 / 3.7 | 255 / 297 | 125 / 106 | 56.2 / 44 | 0.0209 / 0.0257 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.48 / 2.72 | 119 / 118 | 126 / 125 | 28 / 22.4 | 0.0069 / 0.00678 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.9 / 5.19 | 120 / 117 | 128 / 126 | 54.7 / 42 | 0.0138 / 0.0136 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.82 / 2.7 | 137 / 163 | 148 / 175 | 30.8 / 23.6 | 0.00639 / 0.00671 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.91 / 4.9 | 146 / 161 | 161 / 170 | 62.3 / 43.5 | 0.0128 / 0.0134 |
| ratio ours/kit | | 1.56 | 1.12 | 0.97 | 0.95 | 1.09 | 0.69 |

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
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.6 / 2.1 | 196 / 197 | 146 / 145 | 21.3 / 17.5 | 0.013 / 0.0119 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.45 / 13.9 | 181 / 175 | 57.4 / 76.8 | 119 / 162 | 0.069 / 0.131 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.61 / 1.83 | 177 / 191 | 84.7 / 70.7 | 25.6 / 20.7 | 0.016 / 0.0169 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.35 / 2.43 | 191 / 192 | 57.7 / 62.1 | 31.6 / 33.6 | 0.0189 / 0.0315 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.33 / 7.03 | 182 / 176 | 56.8 / 72.8 | 62.4 / 81.2 | 0.0417 / 0.0673 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.47 / 2.56 | 126 / 128 | 129 / 133 | 15.4 / 16.2 | 0.00651 / 0.00773 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 33.9 / 39.7 | 120 / 132 | 111 / 145 | 207 / 243 | 0.0566 / 0.0953 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.67 / 4.9 | 123 / 121 | 125 / 124 | 28.3 / 30 | 0.00951 / 0.0119 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 67.5 / 39.7 | 141 / 132 | 117 / 145 | 412 / 243 | 0.113 / 0.0953 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.66 / 10.1 | 112 / 131 | 109 / 136 | 52.8 / 61.9 | 0.0124 / 0.0238 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.1 / 20.1 | 115 / 131 | 111 / 137 | 106 / 124 | 0.0324 / 0.0476 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.72 / 3.21 | 428 / 525 | 299 / 217 | 39.2 / 26.8 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5.66 / 3.61 | 375 / 463 | 174 / 150 | 44.1 / 34 | 0.0221 / 0.0275 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.4 / 2.66 | 162 / 165 | 175 / 181 | 22 / 17.6 | 0.0101 / 0.00921 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.75 / 5.09 | 161 / 162 | 176 / 178 | 42.8 / 33 | 0.0183 / 0.0173 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.75 / 2.65 | 188 / 228 | 207 / 247 | 24.2 / 18 | 0.0103 / 0.00963 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.77 / 4.8 | 198 / 221 | 221 / 236 | 48.7 / 33.2 | 0.0164 / 0.0172 |
| ratio ours/kit | | 1.56 | 1.12 | 0.94 | 0.93 | 1.09 | 0.81 |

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
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.69 / 2.18 | 115 / 111 | 88.3 / 84.1 | 31.3 / 25.9 | 0.0168 / 0.016 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.8 / 14.5 | 116 / 106 | 38.4 / 49.8 | 177 / 240 | 0.0492 / 0.188 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.69 / 1.91 | 103 / 101 | 51.9 / 42.3 | 37.6 / 30.8 | 0.0253 / 0.0245 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.44 / 2.52 | 112 / 111 | 36.1 / 38.5 | 46.9 / 49.6 | 0.0222 / 0.0427 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.5 / 7.3 | 113 / 104 | 36.9 / 45.8 | 92.4 / 120 | 0.0245 / 0.0938 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.56 / 2.65 | 78.1 / 81.6 | 77.8 / 82.6 | 23.1 / 24.3 | 0.00842 / 0.00853 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 35.3 / 41.2 | 86.3 / 87.2 | 75 / 96.2 | 313 / 366 | 0.0354 / 0.136 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.83 / 5.08 | 78.2 / 78.2 | 77.6 / 78 | 42.6 / 45.1 | 0.0168 / 0.0171 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 70.3 / 41.2 | 106 / 87.2 | 81.3 / 96.2 | 623 / 366 | 0.0706 / 0.136 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 9.01 / 10.5 | 76.3 / 84.4 | 71.2 / 87 | 79.7 / 93.3 | 0.0138 / 0.0341 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.7 / 20.8 | 81.4 / 84.4 | 74.8 / 87.1 | 159 / 187 | 0.0176 / 0.0682 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.88 / 3.38 | 234 / 239 | 182 / 127 | 60.2 / 41.5 | 0.0264 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5.82 / 3.76 | 197 / 215 | 105 / 85.6 | 66 / 52 | 0.0349 / 0.041 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.54 / 2.76 | 100 / 95.8 | 106 / 101 | 32.9 / 26.3 | 0.0109 / 0.0109 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 7.02 / 5.27 | 101 / 96.6 | 108 / 103 | 64.5 / 49.4 | 0.0217 / 0.0219 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.87 / 2.74 | 113 / 132 | 122 / 143 | 36.2 / 27.7 | 0.00918 / 0.0109 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 8 / 4.98 | 121 / 131 | 134 / 141 | 73.4 / 51.3 | 0.0184 / 0.0217 |
| ratio ours/kit | | 1.56 | 1.12 | 1.00 | 0.96 | 1.09 | 0.61 |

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

## Lab 1's bench on the inverters

Fanout chains of each inverter driving h copies of itself (lab 1's bench, `labs/lab1_inverter/lab.toml`), fitted d = tau (h + p_inv); ours and the kit's each on its own R+C extraction. p_inv tau: the parasitic delay in ps (p_inv alone is relative to each cell's own tau). Cin/um: the table's Cin over the total gate width on A.

| corner | cell | kit cell | tau ps ours/kit | p_inv ours/kit | p_inv tau ps ours/kit | Cin/um fF ours/kit |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 25.09 / 25.11 | 0.740 / 0.812 | 18.6 / 20.4 | 1.555 / 1.581 |
| tt_025C_1v80 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 22.20 / 30.03 | 1.050 / 0.558 | 23.3 / 16.7 | 1.337 / 1.536 |
| tt_025C_1v80 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 25.60 / 24.38 | 0.614 / 0.662 | 15.7 / 16.1 | 1.469 / 1.516 |
| tt_025C_1v80 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 21.45 / 30.03 | 1.870 / 0.558 | 40.1 / 16.7 | 1.332 / 1.536 |
| tt_025C_1v80 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 22.48 / 27.40 | 0.693 / 0.634 | 15.6 / 17.4 | 1.367 / 1.561 |
| tt_025C_1v80 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 22.54 / 27.48 | 0.861 / 0.636 | 19.4 / 17.5 | 1.347 / 1.555 |
| ss_100C_1v60 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 36.77 / 36.59 | 0.792 / 0.867 | 29.1 / 31.7 | 1.526 / 1.550 |
| ss_100C_1v60 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 31.01 / 42.18 | 0.974 / 0.607 | 30.2 / 25.6 | 1.308 / 1.505 |
| ss_100C_1v60 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 36.94 / 35.47 | 0.642 / 0.690 | 23.7 / 24.5 | 1.440 / 1.485 |
| ss_100C_1v60 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 30.40 / 42.18 | 1.567 / 0.607 | 47.6 / 25.6 | 1.303 / 1.505 |
| ss_100C_1v60 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 31.67 / 39.11 | 0.712 / 0.677 | 22.5 / 26.5 | 1.337 / 1.529 |
| ss_100C_1v60 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 31.21 / 39.17 | 0.867 / 0.691 | 27.0 / 27.1 | 1.317 / 1.523 |
| ff_n40C_1v95 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 19.60 / 19.90 | 0.689 / 0.757 | 13.5 / 15.1 | 1.577 / 1.606 |
| ff_n40C_1v95 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 18.62 / 23.98 | 1.069 / 0.532 | 19.9 / 12.8 | 1.360 / 1.561 |
| ff_n40C_1v95 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 20.20 / 19.40 | 0.572 / 0.620 | 11.6 / 12.0 | 1.491 / 1.541 |
| ff_n40C_1v95 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 17.73 / 23.98 | 2.052 / 0.532 | 36.4 / 12.8 | 1.355 / 1.561 |
| ff_n40C_1v95 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 18.52 / 21.87 | 0.662 / 0.592 | 12.3 / 12.9 | 1.390 / 1.585 |
| ff_n40C_1v95 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 18.90 / 21.94 | 0.852 / 0.588 | 16.1 / 12.9 | 1.369 / 1.579 |

## tt_025C_1v80, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.81 / 3.31 | 296 / 328 | 217 / 153 | 51.1 / 35.1 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.53 / 3.19 | 299 / 320 | 208 / 150 | 50.5 / 33.6 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 3 / 3.99 | 218 / 364 | 131 / 172 | 32.9 / 39.3 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5.75 / 3.7 | 255 / 297 | 125 / 106 | 56.2 / 44 | 0.0209 / 0.0257 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.53 / 3.74 | 262 / 287 | 122 / 108 | 55.8 / 43.1 | 0.0209 / 0.0257 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 3 / 4.43 | 205 / 313 | 84.8 / 116 | 37.9 / 47.9 | 0.0209 / 0.0257 |

## ss_100C_1v60, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.72 / 3.21 | 428 / 525 | 299 / 217 | 39.2 / 26.8 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.44 / 3.09 | 432 / 515 | 287 / 214 | 38.9 / 25.7 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 2.95 / 3.89 | 319 / 584 | 182 / 243 | 26 / 30.1 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5.66 / 3.61 | 375 / 463 | 174 / 150 | 44.1 / 34 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.44 / 3.64 | 384 / 446 | 169 / 154 | 43.8 / 33.4 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 2.96 / 4.34 | 304 / 483 | 119 / 165 | 29.9 / 37.3 | 0.0221 / 0.0275 |

## ff_n40C_1v95, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.88 / 3.38 | 234 / 239 | 182 / 127 | 60.2 / 41.5 | 0.0264 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.59 / 3.27 | 236 / 233 | 174 / 124 | 59.3 / 39.7 | 0.0264 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 3.04 / 4.07 | 169 / 265 | 109 / 144 | 38.6 / 46.2 | 0.0264 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5.82 / 3.76 | 197 / 215 | 105 / 85.6 | 66 / 52 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.59 / 3.81 | 203 / 208 | 102 / 87.1 | 65.5 / 50.9 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 3.04 / 4.5 | 156 / 226 | 69.6 / 95.1 | 44.5 / 56.4 | 0.0349 / 0.041 |
