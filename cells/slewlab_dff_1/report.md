# slewlab_dff_1

- size: 25 sites = 11.50 x 5.44 um (62.56 um^2)
- diffusion breaks: 5
- assembled: slewlab_dlat_1 (mirrored) + slewlab_inv_1 + slewlab_dlat_1 (mirrored) abutted; wires ckb on met1 row 14 (2 met2 drops), mq on met1 row 2, CLK on met1 row 9 (2 met2 drops); track assignment optimal
- met1 inside the cell: 19.3% of the interior
- pin access (via points on met1 x met2 track crossings): CLK 4, D 2, Q 7
