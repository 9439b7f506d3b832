# slewlab_voter_38

- size: 34 sites = 15.64 x 5.44 um (85.0816 um^2)
- diffusion breaks: 5
- assembled: slewlab_maj3_2 + slewlab_inv_8 (mirrored) + slewlab_inv_1 + slewlab_inv_4 + slewlab_inv_2 + slewlab_inv_32 abutted; wires v2 on met1 row 6, v3 on met1 row 5, X on met1 row 3; track assignment optimal
- met1 inside the cell: 2.8% of the interior
- pin access (via points on met1 x met2 track crossings): A 3, B 5, C 3, X 66
