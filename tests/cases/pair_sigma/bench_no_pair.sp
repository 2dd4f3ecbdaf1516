Pair offset bench without the pair

Vsupply vdd 0 {vdd}
Itail tail 0 dc 2u
.end
