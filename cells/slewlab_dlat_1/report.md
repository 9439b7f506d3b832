# slewlab_dlat_1

- size: 11 sites = 5.06 x 5.44 um (27.5264 um^2)
- diffusion breaks: 3
- placement: optimal; routing (li+m1): gap 89.4%
- met1 inside the cell: 4.8% of the interior
- pin access (via points on met1 x met2 track crossings): D 4, GATE 4, Q 4
