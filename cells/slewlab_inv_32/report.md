# slewlab_inv_32

- size: 13 sites = 5.98 x 5.44 um (32.5312 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li+m1): gap 76.2%
- met1 inside the cell: 11.9% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, Y 2
