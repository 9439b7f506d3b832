# slewlab_nand2_2

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): optimal
- met1 inside the cell: 6.3% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, B 2, Y 4
