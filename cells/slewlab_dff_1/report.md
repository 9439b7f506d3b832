# slewlab_dff_1

- size: 25 sites = 11.50 x 5.44 um (62.56 um^2)
- diffusion breaks: 5
- assembled: slewlab_dlat_1 (mirrored) + slewlab_inv_1 + slewlab_dlat_1 (mirrored) abutted; wires ckb on met1 row 7 (1 met2 drop), mq on met1 row 8 (1 met2 drop), CLK on met1 row 1 (2 met2 drops); track assignment optimal
- met1 inside the cell: 5.6% of the interior
- pin access (via points on met1 x met2 track crossings): CLK 6, D 4, Q 9
