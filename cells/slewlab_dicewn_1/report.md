# slewlab_dicewn_1

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 1
- placement: optimal; routing (li): gap 28.5%
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): GATE 4, N 4, W 4, X 6
