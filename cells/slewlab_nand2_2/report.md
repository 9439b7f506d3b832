# slewlab_nand2_2

- size: 6 sites = 2.76 x 5.44 um (15.0144 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): A 2, B 4, Y 13
