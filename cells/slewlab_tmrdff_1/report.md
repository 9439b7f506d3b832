# slewlab_tmrdff_1

- size: 274 sites = 126.04 x 5.44 um (685.6576 um^2)
- diffusion breaks: 55
- assembled: slewlab_dff_1 + slewlab_fill_1 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_fill_1 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_1 + slewlab_fill_1 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_fill_1 + slewlab_fill_4 + slewlab_fill_2 + slewlab_fill_1 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_1 + slewlab_fill_1 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_tap + slewlab_fill_8 + slewlab_fill_8 + slewlab_fill_2 + slewlab_fill_1 abutted; wires ; track assignment optimal
- met1 inside the cell: 1.8% of the interior
- pin access (via points on met1 x met2 track crossings): CLK 0, D 2, Q 7
