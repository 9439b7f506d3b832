# slewlab_dicelat_1

- size: 22 sites = 10.12 x 5.44 um (55.0528 um^2)
- diffusion breaks: 5
- assembled: slewlab_dicenode_1 (mirrored) + slewlab_dicenode_1 (mirrored) + slewlab_inv_1 (mirrored) + slewlab_dicenode_1 (mirrored) + slewlab_dicenode_1 + slewlab_inv_1 abutted; wires X0 on met1 row 11 (3 met2 drops), X3 on met1 row 6 (1 met2 drop), X1 on met1 row 10 (4 met2 drops), GATE on met1 row 7 (1 met2 drop), D on met1 row 5 (2 met2 drops), X2 on met1 row 8 (1 met2 drop), db on met1 row 1 (1 met2 drop); track assignment optimal
- met1 inside the cell: 15.2% of the interior
- pin access (via points on met1 x met2 track crossings): D 8, GATE 5, Q 7
