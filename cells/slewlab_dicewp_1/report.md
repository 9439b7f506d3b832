# slewlab_dicewp_1

- size: 4 sites = 1.84 x 5.44 um (10.0096 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): gap 40.0%
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): GN 4, P 4, W 4, X 4
