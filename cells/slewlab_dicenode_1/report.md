# slewlab_dicenode_1

- size: 4 sites = 1.84 x 5.44 um (10.0096 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): D 4, GATE 4, N 4, P 3, X 11
