* quadrature pins held low by the logic driver
rlo4x lo4x 0 1k
rqen quad_en 0 1k
rph1 ph1 0 1k
rph0 ph0 0 1k
rqhold quad_hold 0 1k
