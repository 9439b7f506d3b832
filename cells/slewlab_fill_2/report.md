# slewlab_fill_2

- size: 2 sites = 0.92 x 5.44 um (5.0048 um^2)
- diffusion breaks: 0
