Pair offset bench with the pair twice

Vsupply vdd 0 {vdd}
Xdut da db ga gb tail 0 npair_w8_l2
Xcopy da db ga gb tail 0 npair_w8_l2
Itail tail 0 dc 2u
.end
