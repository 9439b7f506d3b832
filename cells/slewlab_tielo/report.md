# slewlab_tielo

- size: 3 sites = 1.38 x 5.44 um (7.5072 um^2)
- diffusion breaks: 0
- pin access (free met1 tracks per pin, minimum 2): LO 3
