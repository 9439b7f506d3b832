# slewlab_voter_38

- size: 35 sites = 16.10 x 5.44 um (87.584 um^2)
- diffusion breaks: 5
- placement: gap 11171.4%; routing (li+m1): gap 86.2%
- met1 inside the cell: 26.9% of the interior
- pin access (via points on met1 x met2 track crossings): A 2, B 2, C 2, X 2
