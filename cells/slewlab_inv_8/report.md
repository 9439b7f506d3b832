# slewlab_inv_8

- size: 6 sites = 2.76 x 5.44 um (15.0144 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): A 8, Y 8
