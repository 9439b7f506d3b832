# slewlab_tap

- size: 1 sites = 0.46 x 5.44 um (2.5024 um^2)
- diffusion breaks: 0
