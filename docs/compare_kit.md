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
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.74 / 2.23 | 149 / 147 | 108 / 106 | 28 / 23.2 | 0.00928 / 0.00923 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.57 / 14.4 | 136 / 131 | 43.8 / 58.5 | 148 / 208 | 0.0368 / 0.103 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.87 / 1.92 | 137 / 137 | 66.1 / 52.3 | 34.6 / 26.9 | 0.0139 / 0.0139 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.36 / 2.58 | 139 / 142 | 42.5 / 46.6 | 39.6 / 43.4 | 0.0137 / 0.0235 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.37 / 7.34 | 135 / 131 | 42.6 / 55.4 | 77.9 / 104 | 0.0183 / 0.0517 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.34 / 2.42 | 88.3 / 90.2 | 85.4 / 88.7 | 18.2 / 18.9 | 0.00464 / 0.0047 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 33.5 / 37.9 | 92.9 / 95.1 | 81.1 / 102 | 253 / 287 | 0.0277 / 0.0752 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.49 / 4.7 | 88.7 / 86.7 | 85.7 / 84.3 | 33.8 / 35.5 | 0.00928 / 0.00939 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 66.8 / 37.9 | 112 / 95.1 | 87.6 / 102 | 503 / 287 | 0.0553 / 0.0752 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.51 / 9.6 | 84.1 / 93.1 | 78 / 92.9 | 64.2 / 72.8 | 0.00911 / 0.0188 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 16.8 / 19.1 | 88.3 / 93 | 80.6 / 93.1 | 129 / 146 | 0.0138 / 0.0376 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.15 / 2.95 | 287 / 330 | 195 / 143 | 47.5 / 33.1 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5.09 / 3.29 | 254 / 299 | 116 / 100 | 52.4 / 41.6 | 0.0209 / 0.0257 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.23 / 2.48 | 111 / 108 | 116 / 111 | 25.7 / 20.1 | 0.0069 / 0.00678 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.48 / 4.83 | 113 / 110 | 119 / 115 | 50.9 / 38.5 | 0.0138 / 0.0136 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.57 / 2.44 | 128 / 149 | 137 / 156 | 28.6 / 21.3 | 0.00639 / 0.00671 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.39 / 4.67 | 137 / 153 | 149 / 159 | 57.9 / 40.9 | 0.0128 / 0.0134 |
| ratio ours/kit | | 1.56 | 1.12 | 0.97 | 0.96 | 1.10 | 0.69 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.94 | 147 / 125 | 106 / 87.7 |
| sky130_fd_sc_hd__buf_16 | 57.6 | 131 / 141 | 58.5 / 64.8 |
| sky130_fd_sc_hd__buf_2 | 7.68 | 137 / 120 | 52.3 / 42.3 |
| sky130_fd_sc_hd__buf_4 | 10.3 | 142 / 126 | 46.6 / 38.5 |
| sky130_fd_sc_hd__buf_8 | 29.4 | 131 / 122 | 55.4 / 48.9 |
| sky130_fd_sc_hd__inv_1 | 9.69 | 90.2 / 75.5 | 88.7 / 69.2 |
| sky130_fd_sc_hd__inv_16 | 152 | 95.1 / 102 | 102 / 106 |
| sky130_fd_sc_hd__inv_2 | 18.8 | 86.7 / 75.2 | 84.3 / 68.6 |
| sky130_fd_sc_hd__inv_16 | 152 | 95.1 / 102 | 102 / 106 |
| sky130_fd_sc_hd__inv_4 | 38.4 | 93.1 / 83.8 | 92.9 / 80.3 |
| sky130_fd_sc_hd__inv_8 | 76.6 | 93 / 89.2 | 93.1 / 86 |
| sky130_fd_sc_hd__maj3_1 | 11.8 | 330 / 306 | 143 / 119 |
| sky130_fd_sc_hd__maj3_2 | 13.2 | 299 / 280 | 100 / 83.5 |
| sky130_fd_sc_hd__nand2_1 | 9.94 | 108 / 91.8 | 111 / 89.2 |
| sky130_fd_sc_hd__nand2_2 | 19.3 | 110 / 96.7 | 115 / 96.8 |
| sky130_fd_sc_hd__nor2_1 | 9.77 | 149 / 125 | 156 / 124 |
| sky130_fd_sc_hd__nor2_2 | 18.7 | 153 / 138 | 159 / 138 |
| ratio bench/lib | | 1.09 | 1.15 |

## ss_100C_1v60

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.69 / 2.19 | 207 / 207 | 148 / 149 | 22.3 / 18.4 | 0.013 / 0.0119 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.38 / 14.1 | 182 / 179 | 57.4 / 77.5 | 117 / 164 | 0.069 / 0.131 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.82 / 1.88 | 191 / 200 | 90.5 / 72.8 | 27.5 / 21.3 | 0.016 / 0.0169 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.31 / 2.53 | 193 / 199 | 57.9 / 63.9 | 31.3 / 34.3 | 0.0189 / 0.0315 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.27 / 7.19 | 183 / 181 | 56.7 / 74.1 | 61.5 / 82.8 | 0.0417 / 0.0673 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.29 / 2.37 | 118 / 120 | 119 / 122 | 14.3 / 14.9 | 0.00651 / 0.00773 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 32.7 / 37.1 | 115 / 123 | 106 / 133 | 198 / 225 | 0.0566 / 0.0953 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.4 / 4.6 | 117 / 114 | 117 / 115 | 26.5 / 27.8 | 0.00951 / 0.0119 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 65.3 / 37.1 | 136 / 123 | 112 / 133 | 393 / 225 | 0.113 / 0.0953 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.32 / 9.39 | 108 / 122 | 104 / 125 | 50.2 / 57 | 0.0124 / 0.0238 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 16.5 / 18.7 | 111 / 122 | 106 / 126 | 101 / 114 | 0.0324 / 0.0476 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.05 / 2.85 | 416 / 533 | 269 / 203 | 36.9 / 25 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5 / 3.2 | 374 / 468 | 161 / 143 | 41.2 / 32 | 0.0221 / 0.0275 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.16 / 2.43 | 151 / 151 | 161 / 161 | 20.2 / 15.8 | 0.0101 / 0.00921 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.33 / 4.72 | 152 / 151 | 163 / 163 | 39.9 / 30.2 | 0.0183 / 0.0173 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.5 / 2.39 | 176 / 208 | 192 / 221 | 22.4 / 16.5 | 0.0103 / 0.00963 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.25 / 4.56 | 185 / 210 | 204 / 220 | 45.3 / 31.6 | 0.0164 / 0.0172 |
| ratio ours/kit | | 1.56 | 1.13 | 0.94 | 0.94 | 1.10 | 0.81 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ss_100C_1v60.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 8.75 | 207 / 211 | 149 / 148 |
| sky130_fd_sc_hd__buf_16 | 56.3 | 179 / 228 | 77.5 / 97.8 |
| sky130_fd_sc_hd__buf_2 | 7.51 | 200 / 214 | 72.8 / 72.8 |
| sky130_fd_sc_hd__buf_4 | 10.1 | 199 / 218 | 63.9 / 64.9 |
| sky130_fd_sc_hd__buf_8 | 28.7 | 181 / 204 | 74.1 / 78.9 |
| sky130_fd_sc_hd__inv_1 | 9.49 | 120 / 113 | 122 / 113 |
| sky130_fd_sc_hd__inv_16 | 149 | 123 / 152 | 133 / 160 |
| sky130_fd_sc_hd__inv_2 | 18.4 | 114 / 116 | 115 / 113 |
| sky130_fd_sc_hd__inv_16 | 149 | 123 / 152 | 133 / 160 |
| sky130_fd_sc_hd__inv_4 | 37.6 | 122 / 128 | 125 / 129 |
| sky130_fd_sc_hd__inv_8 | 75 | 122 / 135 | 126 / 137 |
| sky130_fd_sc_hd__maj3_1 | 11.4 | 533 / 620 | 203 / 219 |
| sky130_fd_sc_hd__maj3_2 | 12.8 | 468 / 555 | 143 / 157 |
| sky130_fd_sc_hd__nand2_1 | 9.73 | 151 / 160 | 161 / 168 |
| sky130_fd_sc_hd__nand2_2 | 18.9 | 151 / 164 | 163 / 174 |
| sky130_fd_sc_hd__nor2_1 | 9.56 | 208 / 205 | 221 / 211 |
| sky130_fd_sc_hd__nor2_2 | 18.3 | 210 / 222 | 220 / 226 |
| ratio bench/lib | | 0.91 | 0.95 |

## ff_n40C_1v95

| cell | kit cell | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|
| slewlab_buf_1 | sky130_fd_sc_hd__buf_1 | 7.51 / 3.75 | 2.77 / 2.27 | 121 / 116 | 90 / 86.7 | 32.7 / 27.1 | 0.0168 / 0.016 |
| slewlab_buf_16 | sky130_fd_sc_hd__buf_16 | 25 / 27.5 | 8.71 / 14.6 | 116 / 108 | 38.4 / 50.4 | 174 / 243 | 0.0492 / 0.188 |
| slewlab_buf_2 | sky130_fd_sc_hd__buf_2 | 10 / 5 | 2.91 / 1.96 | 110 / 105 | 55.6 / 43.8 | 40.4 / 31.5 | 0.0253 / 0.0245 |
| slewlab_buf_4 | sky130_fd_sc_hd__buf_4 | 12.5 / 7.51 | 2.39 / 2.62 | 112 / 114 | 36.5 / 40 | 46.2 / 50.5 | 0.0222 / 0.0427 |
| slewlab_buf_8 | sky130_fd_sc_hd__buf_8 | 15 / 15 | 4.44 / 7.46 | 114 / 107 | 37.1 / 47.1 | 90.6 / 122 | 0.0245 / 0.0938 |
| slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 7.51 / 3.75 | 2.37 / 2.46 | 73.7 / 76.5 | 72.3 / 76.1 | 21.3 / 22.3 | 0.00842 / 0.00853 |
| slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 17.5 / 20 | 34.1 / 38.6 | 83.6 / 82 | 72.1 / 89.3 | 299 / 338 | 0.0354 / 0.136 |
| slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 7.51 / 3.75 | 4.56 / 4.78 | 74.6 / 74 | 73.2 / 72.7 | 39.9 / 41.9 | 0.0168 / 0.0171 |
| slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 32.5 / 20 | 68 / 38.6 | 102 / 82 | 78.2 / 89.3 | 595 / 338 | 0.0706 / 0.136 |
| slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 7.51 / 6.26 | 8.66 / 9.76 | 73.6 / 79.3 | 68 / 80.5 | 75.8 / 85.9 | 0.0138 / 0.0341 |
| slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 10 / 11.3 | 17.1 / 19.5 | 78.7 / 79.3 | 71.8 / 80.5 | 152 / 172 | 0.0176 / 0.0682 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | 17.5 / 10 | 5.21 / 3.02 | 225 / 238 | 164 / 118 | 55.7 / 39.2 | 0.0264 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | 20 / 11.3 | 5.16 / 3.36 | 194 / 215 | 96.8 / 80.7 | 61.6 / 49.2 | 0.0349 / 0.041 |
| slewlab_nand2_1 | sky130_fd_sc_hd__nand2_1 | 7.51 / 3.75 | 3.29 / 2.52 | 93.9 / 87.9 | 98 / 90.4 | 30.3 / 23.6 | 0.0109 / 0.0109 |
| slewlab_nand2_2 | sky130_fd_sc_hd__nand2_2 | 12.5 / 6.26 | 6.6 / 4.9 | 95.9 / 90.2 | 101 / 94.1 | 60.1 / 45.3 | 0.0217 / 0.0219 |
| slewlab_nor2_1 | sky130_fd_sc_hd__nor2_1 | 7.51 / 3.75 | 3.62 / 2.48 | 106 / 121 | 113 / 128 | 33.6 / 25 | 0.00918 / 0.0109 |
| slewlab_nor2_2 | sky130_fd_sc_hd__nor2_2 | 12.5 / 6.26 | 7.48 / 4.75 | 114 / 125 | 124 / 132 | 68.2 / 48.2 | 0.0184 / 0.0217 |
| ratio ours/kit | | 1.56 | 1.12 | 1.00 | 0.97 | 1.10 | 0.61 |

The bench on the kit cell against the kit's own `sky130_fd_sc_hd__ff_n40C_1v95.lib` (same slew, the FO4
load measured on the kit cell; table lookup):

| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |
|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | 9.07 | 116 / 88.5 | 86.7 / 64.1 |
| sky130_fd_sc_hd__buf_16 | 58.5 | 108 / 102 | 50.4 / 51.2 |
| sky130_fd_sc_hd__buf_2 | 7.82 | 105 / 83.3 | 43.8 / 31 |
| sky130_fd_sc_hd__buf_4 | 10.5 | 114 / 87.5 | 40 / 28.6 |
| sky130_fd_sc_hd__buf_8 | 29.8 | 107 / 87.1 | 47.1 / 37.1 |
| sky130_fd_sc_hd__inv_1 | 9.85 | 76.5 / 57.5 | 76.1 / 52.7 |
| sky130_fd_sc_hd__inv_16 | 154 | 82 / 80.1 | 89.3 / 84.4 |
| sky130_fd_sc_hd__inv_2 | 19.1 | 74 / 57.4 | 72.7 / 53 |
| sky130_fd_sc_hd__inv_16 | 154 | 82 / 80.1 | 89.3 / 84.4 |
| sky130_fd_sc_hd__inv_4 | 39 | 79.3 / 64 | 80.5 / 62.9 |
| sky130_fd_sc_hd__inv_8 | 77.9 | 79.3 / 68 | 80.5 / 66.8 |
| sky130_fd_sc_hd__maj3_1 | 12.1 | 238 / 193 | 118 / 90.3 |
| sky130_fd_sc_hd__maj3_2 | 13.4 | 215 / 176 | 80.7 / 61.9 |
| sky130_fd_sc_hd__nand2_1 | 10.1 | 87.9 / 66.1 | 90.4 / 62.7 |
| sky130_fd_sc_hd__nand2_2 | 19.6 | 90.2 / 70.9 | 94.1 / 69.7 |
| sky130_fd_sc_hd__nor2_1 | 9.93 | 121 / 89.9 | 128 / 89.9 |
| sky130_fd_sc_hd__nor2_2 | 19 | 125 / 101 | 132 / 102 |
| ratio bench/lib | | 1.22 | 1.28 |

## Lab 1's bench on the inverters

Fanout chains of each inverter driving h copies of itself (lab 1's bench, `labs/lab1_inverter/lab.toml`), fitted d = tau (h + p_inv); ours and the kit's each on its own R+C extraction. p_inv tau: the parasitic delay in ps (p_inv alone is relative to each cell's own tau). Cin/um: the table's Cin over the total gate width on A.

| corner | cell | kit cell | tau ps ours/kit | p_inv ours/kit | p_inv tau ps ours/kit | Cin/um fF ours/kit |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 23.32 / 23.36 | 0.716 / 0.750 | 16.7 / 17.5 | 1.444 / 1.468 |
| tt_025C_1v80 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 21.60 / 28.23 | 0.973 / 0.492 | 21.0 / 13.9 | 1.292 / 1.437 |
| tt_025C_1v80 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 24.25 / 23.05 | 0.571 / 0.591 | 13.8 / 13.6 | 1.386 / 1.424 |
| tt_025C_1v80 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 20.85 / 28.23 | 1.792 / 0.492 | 37.4 / 13.9 | 1.288 / 1.437 |
| tt_025C_1v80 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 21.64 / 25.64 | 0.644 / 0.572 | 13.9 / 14.7 | 1.313 / 1.454 |
| tt_025C_1v80 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 21.76 / 25.80 | 0.809 / 0.556 | 17.6 / 14.4 | 1.298 / 1.450 |
| ss_100C_1v60 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 34.13 / 33.99 | 0.770 / 0.806 | 26.3 / 27.4 | 1.415 / 1.437 |
| ss_100C_1v60 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 30.02 / 39.64 | 0.915 / 0.536 | 27.5 / 21.3 | 1.263 / 1.406 |
| ss_100C_1v60 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 34.87 / 33.37 | 0.606 / 0.631 | 21.1 / 21.1 | 1.357 / 1.393 |
| ss_100C_1v60 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 29.48 / 39.64 | 1.500 / 0.536 | 44.2 / 21.3 | 1.259 / 1.406 |
| ss_100C_1v60 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 30.47 / 36.54 | 0.663 / 0.613 | 20.2 / 22.4 | 1.284 / 1.423 |
| ss_100C_1v60 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 30.15 / 36.70 | 0.809 / 0.612 | 24.4 / 22.4 | 1.269 / 1.420 |
| ff_n40C_1v95 | slewlab_inv_1 | sky130_fd_sc_hd__inv_1 | 18.29 / 18.62 | 0.655 / 0.683 | 12.0 / 12.7 | 1.466 / 1.492 |
| ff_n40C_1v95 | slewlab_inv_16 | sky130_fd_sc_hd__inv_16 | 18.04 / 22.60 | 1.012 / 0.466 | 18.3 / 10.5 | 1.315 / 1.461 |
| ff_n40C_1v95 | slewlab_inv_2 | sky130_fd_sc_hd__inv_2 | 19.08 / 18.28 | 0.546 / 0.566 | 10.4 / 10.3 | 1.408 / 1.448 |
| ff_n40C_1v95 | slewlab_inv_32 | sky130_fd_sc_hd__inv_16 | 17.25 / 22.60 | 1.968 / 0.466 | 34.0 / 10.5 | 1.311 / 1.461 |
| ff_n40C_1v95 | slewlab_inv_4 | sky130_fd_sc_hd__inv_4 | 17.79 / 20.57 | 0.628 / 0.514 | 11.2 / 10.6 | 1.336 / 1.478 |
| ff_n40C_1v95 | slewlab_inv_8 | sky130_fd_sc_hd__inv_8 | 18.35 / 20.71 | 0.784 / 0.493 | 14.4 / 10.2 | 1.321 / 1.474 |

## tt_025C_1v80, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.15 / 2.95 | 287 / 330 | 195 / 143 | 47.5 / 33.1 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.2 / 2.98 | 302 / 327 | 197 / 145 | 49.2 / 32.6 | 0.0163 / 0.0227 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 2.63 / 3.51 | 214 / 365 | 119 / 158 | 31 / 36.6 | 0.0163 / 0.0227 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5.09 / 3.29 | 254 / 299 | 116 / 100 | 52.4 / 41.6 | 0.0209 / 0.0257 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.21 / 3.38 | 269 / 290 | 118 / 103 | 54.5 / 41 | 0.0209 / 0.0257 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 2.64 / 4.13 | 205 / 323 | 79.4 / 113 | 36 / 46.5 | 0.0209 / 0.0257 |

## ss_100C_1v60, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.05 / 2.85 | 416 / 533 | 269 / 203 | 36.9 / 25 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.11 / 2.88 | 437 / 528 | 272 / 206 | 38.2 / 24.8 | 0.0191 / 0.0234 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 2.59 / 3.41 | 313 / 591 | 165 / 224 | 24.5 / 27.9 | 0.0191 / 0.0234 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5 / 3.2 | 374 / 468 | 161 / 143 | 41.2 / 32 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.12 / 3.28 | 396 / 450 | 163 / 148 | 42.8 / 31.6 | 0.0221 / 0.0275 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 2.59 / 4.03 | 305 / 503 | 112 / 160 | 28.3 / 36.1 | 0.0221 / 0.0275 |

## ff_n40C_1v95, every input

The same bench on each input, the other inputs held so that it decides (the first sensitising vector of the truth table).

| cell | kit cell | input | area um^2 ours/kit | Cin fF ours/kit | delay ps ours/kit | transition ps ours/kit | energy fJ ours/kit | leakage nW ours/kit |
|---|---|---|---|---|---|---|---|---|
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | A | 17.5 / 10 | 5.21 / 3.02 | 225 / 238 | 164 / 118 | 55.7 / 39.2 | 0.0264 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | B | 17.5 / 10 | 5.26 / 3.06 | 237 / 235 | 165 / 119 | 57.7 / 38.4 | 0.0264 / 0.0346 |
| slewlab_maj3_1 | sky130_fd_sc_hd__maj3_1 | C | 17.5 / 10 | 2.67 / 3.59 | 164 / 264 | 98.5 / 132 | 36.3 / 43 | 0.0264 / 0.0346 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | A | 20 / 11.3 | 5.16 / 3.36 | 194 / 215 | 96.8 / 80.7 | 61.6 / 49.2 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | B | 20 / 11.3 | 5.27 / 3.45 | 207 / 208 | 98.5 / 82.7 | 63.9 / 48.4 | 0.0349 / 0.041 |
| slewlab_maj3_2 | sky130_fd_sc_hd__maj3_2 | C | 20 / 11.3 | 2.68 / 4.2 | 155 / 233 | 65.2 / 91.9 | 42.2 / 54.7 | 0.0349 / 0.041 |
