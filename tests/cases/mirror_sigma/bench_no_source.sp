1:1 mirror match without its input current source

Vsupply vdd 0 {vdd}
Xdut in out 0 mirror_1to1_2u
.end
