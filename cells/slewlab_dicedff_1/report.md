# slewlab_dicedff_1

- size: 89 sites = 40.94 x 5.44 um (222.7136 um^2)
- diffusion breaks: 23
- assembled: slewlab_inv_1 (mirrored) + slewlab_dicewn_1 (mirrored) + slewlab_dicewn_1 (mirrored) + slewlab_dicewn_1 (mirrored) + slewlab_dicewn_1 (mirrored) + slewlab_inv_1 + slewlab_tap + slewlab_dicewp_1 (mirrored) + slewlab_dicewp_1 (mirrored) + slewlab_dicewp_1 (mirrored) + slewlab_dicewp_1 (mirrored) + slewlab_inv_1 (mirrored) + slewlab_dicewp_1 + slewlab_dicewn_1 (mirrored) + slewlab_dicewn_1 (mirrored) + slewlab_dicewp_1 + slewlab_dicewn_1 (mirrored) + slewlab_tap + slewlab_dicewn_1 + slewlab_dicewp_1 + slewlab_inv_1 + slewlab_dicewp_1 + slewlab_inv_1 abutted; wires D on met1 row 2 (5 met2 drops), db on met1 row 8 (2 met2 drops), MX3 on met1 row 12 (6 met2 drops), ckbm on met1 row 7, MX0 on met1 row 11 (6 met2 drops), MX1 on met1 row 10 (6 met2 drops), MX2 on met1 row 1 (5 met2 drops), CLK on met1 row 3 (2 met2 drops), ckbs on met1 row 3 (1 met2 drop), SX3 on met1 row 9 (3 met2 drops), SX2 on met1 row 2 (3 met2 drops), ckps on met1 row 7, SX0 on met1 row 11 (4 met2 drops), SX1 on met1 row 8 (4 met2 drops); track assignment gap 18.3%
- met1 inside the cell: 19.4% of the interior
- pin access (via points on met1 x met2 track crossings): CLK 8, D 13, Q 6
