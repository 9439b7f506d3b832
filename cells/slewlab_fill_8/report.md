# slewlab_fill_8

- size: 8 sites = 3.68 x 5.44 um (20.0192 um^2)
- diffusion breaks: 0
