# slewlab_maj3_1

- size: 9 sites = 4.14 x 5.44 um (22.5216 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): A 3, B 3, C 3, X 3
