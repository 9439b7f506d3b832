# slewlab_buf_1

- size: 3 sites = 1.38 x 5.44 um (7.5072 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 87.0%
- met1 inside the cell: 10.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 3, X 4
