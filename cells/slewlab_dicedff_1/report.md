# slewlab_dicedff_1

- size: 47 sites = 21.62 x 5.44 um (117.6128 um^2)
- diffusion breaks: 7
- assembled: slewlab_dicelat_1 + slewlab_inv_1 + slewlab_dicelat_1 (mirrored) abutted; wires ckb on met1 row 3 (1 met2 drop), mq on met1 row 12 (2 met2 drops), CLK on met1 row 3 (2 met2 drops); track assignment optimal
- met1 inside the cell: 16.8% of the interior
- pin access (via points on met1 x met2 track crossings): CLK 6, D 4, Q 6
