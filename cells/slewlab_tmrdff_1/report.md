# slewlab_tmrdff_1

- size: 274 sites = 126.04 x 5.44 um (685.6576 um^2)
- diffusion breaks: 26
- assembled: slewlab_dicedff_1 + slewlab_dicedff_1 + slewlab_maj3_1 + slewlab_dicedff_1 (mirrored) abutted; wires qb on met1 row 9 (1 met2 drop), qc on met1 row 3, D on a met3 bridge at y 1.02 (3 stacks), CLK on a met3 bridge at y 1.70 (3 stacks), qa on a met3 bridge at y 2.38 (2 stacks); track assignment optimal
- met1 inside the cell: 19.1% of the interior
- self-tapped: 6 tap cells at x 5.98, 34.04, 46.92, 74.98, 91.54, 119.60 um; edge to the nearest tap 5.98 um (left), 5.98 um (right): a neighbour is served 8.56 um beyond the edge
- pin access (via points on met1 x met2 track crossings): CLK 12, D 9, Q 7
