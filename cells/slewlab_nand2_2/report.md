# slewlab_nand2_2

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 84.9%
- met1 inside the cell: 4.2% of the interior
- pin access (via points on met1 x met2 track crossings): A 3, B 3, Y 4
