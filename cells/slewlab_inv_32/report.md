# slewlab_inv_32

- size: 13 sites = 5.98 x 5.44 um (32.5312 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): gap 5.4%
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, Y 43
