# slewlab_buf_16

- size: 10 sites = 4.60 x 5.44 um (25.024 um^2)
- diffusion breaks: 1
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, X 29
