# slewlab_buf_4

- size: 6 sites = 2.76 x 5.44 um (15.0144 um^2)
- diffusion breaks: 1
- pin access (free met1 tracks per pin, minimum 2): A 3, X 11
