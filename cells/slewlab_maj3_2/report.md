# slewlab_maj3_2

- size: 8 sites = 3.68 x 5.44 um (20.0192 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 93.7%
- met1 inside the cell: 17.5% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, B 2, C 2, X 2
