# slewlab_maj3_1

- size: 7 sites = 3.22 x 5.44 um (17.5168 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 92.7%
- met1 inside the cell: 9.4% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, B 2, C 2, X 2
