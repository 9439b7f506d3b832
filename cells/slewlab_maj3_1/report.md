# slewlab_maj3_1

- size: 7 sites = 3.22 x 5.44 um (17.5168 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 86.0%
- met1 inside the cell: 4.3% of the interior
- pin access (via points on met1 x met2 track crossings): A 4, B 4, C 3, X 4
