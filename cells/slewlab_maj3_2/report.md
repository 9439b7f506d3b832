# slewlab_maj3_2

- size: 9 sites = 4.14 x 5.44 um (22.5216 um^2)
- diffusion breaks: 1
- pin access (free met1 tracks per pin, minimum 2): A 2, B 7, C 2, X 5
