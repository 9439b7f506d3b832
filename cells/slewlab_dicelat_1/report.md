# slewlab_dicelat_1

- size: 48 sites = 22.08 x 5.44 um (120.1152 um^2)
- diffusion breaks: 12
- assembled: slewlab_dicewn_1 (mirrored) + slewlab_dicewp_1 (mirrored) + slewlab_inv_1 + slewlab_dicewp_1 (mirrored) + slewlab_dicewn_1 + slewlab_inv_1 + slewlab_inv_1 + slewlab_dicewn_1 + slewlab_dicewp_1 (mirrored) + slewlab_inv_1 + slewlab_dicewp_1 (mirrored) + slewlab_dicewn_1 abutted; wires X0 on met1 row 14 (4 met2 drops), db on met1 row 12 (5 met2 drops), GATE on met1 row 11 (6 met2 drops), X1 on met1 row 1 (4 met2 drops), gn0 on met1 row 3, X3 on met1 row 13 (4 met2 drops), X2 on met1 row 2 (3 met2 drops), D on met1 row 10 (5 met2 drops), gn1 on met1 row 3; track assignment optimal
- met1 inside the cell: 17.9% of the interior
- pin access (via points on met1 x met2 track crossings): D 16, GATE 20, Q 7
