# slewlab_buf_2

- size: 5 sites = 2.30 x 5.44 um (12.512 um^2)
- diffusion breaks: 1
- pin access (free met1 tracks per pin, minimum 2): A 3, X 3
