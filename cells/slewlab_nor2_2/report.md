# slewlab_nor2_2

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): gap 21.7%
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 4, B 4, Y 10
