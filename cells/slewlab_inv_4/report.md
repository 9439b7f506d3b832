# slewlab_inv_4

- size: 4 sites = 1.84 x 5.44 um (10.0096 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): A 3, Y 5
