# slewlab_buf_8

- size: 6 sites = 2.76 x 5.44 um (15.0144 um^2)
- diffusion breaks: 1
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, X 28
