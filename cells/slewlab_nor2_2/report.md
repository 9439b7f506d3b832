# slewlab_nor2_2

- size: 7 sites = 3.22 x 5.44 um (17.5168 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): A 3, B 2, Y 8
