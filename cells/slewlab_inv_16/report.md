# slewlab_inv_16

- size: 7 sites = 3.22 x 5.44 um (17.5168 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, Y 27
