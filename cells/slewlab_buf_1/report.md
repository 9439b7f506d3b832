# slewlab_buf_1

- size: 3 sites = 1.38 x 5.44 um (7.5072 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 43.8%
- met1 inside the cell: 25.7% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, X 3
