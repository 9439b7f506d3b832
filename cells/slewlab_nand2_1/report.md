# slewlab_nand2_1

- size: 3 sites = 1.38 x 5.44 um (7.5072 um^2)
- diffusion breaks: 0
- placement: optimal; routing (li): optimal
- met1 inside the cell: 0.0% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, B 2, Y 7
