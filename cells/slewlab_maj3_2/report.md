# slewlab_maj3_2

- size: 8 sites = 3.68 x 5.44 um (20.0192 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 86.2%
- met1 inside the cell: 3.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 3, B 4, C 3, X 4
