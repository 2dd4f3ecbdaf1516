magic
tech sky130A
magscale 1 2
timestamp 1797887620
<< nmos >>
rect 0 0 200 200
