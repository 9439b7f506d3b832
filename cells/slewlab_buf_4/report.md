# slewlab_buf_4

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 1
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, X 10
