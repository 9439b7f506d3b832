# slewlab_maj3_2

- size: 8 sites = 3.68 x 5.44 um (20.0192 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 69.1%
- met1 inside the cell: 19.7% of the interior
- pin access (via points on met1 x met2 track crossings): A 4, B 4, C 4, X 4
