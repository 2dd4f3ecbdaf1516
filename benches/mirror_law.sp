Mirror law: A(T) = Iout/Iin with 20 mV planted between the gates, against A0^(T0/T), at -40, 27 and 125 C

Vsupply vdd 0 {vdd}
Iin vdd in dc 25n
Vplant gate in dc 20m
Xdut in out gate 0 mirror_1to1_25n_gate

* output drain held at the input voltage
* i(Vsense) is the current that flows from copy into the OUT drain, so it is positive
Ecopy copy 0 in 0 1
Vsense copy out dc 0

.control
* The law needs A0 at 27 C from the same process draw and supply, so this deck sets the temperature
* itself and overrides the one that signoff gives the corner.
option temp=27
op
let a_room = i(Vsense) / @Iin[dc]
set room = $curplot
option temp=-40
op
let a_cold = i(Vsense) / @Iin[dc]
set cold = $curplot
option temp=125
op
let a_hot = i(Vsense) / @Iin[dc]
let law_cold = {$room}.a_room ^ (300.15 / 233.15)
let law_hot = {$room}.a_room ^ (300.15 / 398.15)
let cold_pct = 100 * abs({$cold}.a_cold / law_cold - 1)
let hot_pct = 100 * abs(a_hot / law_hot - 1)
let error_pct = max(cold_pct, hot_pct)
let a_room = {$room}.a_room
let a_cold = {$cold}.a_cold
print error_pct a_room a_cold a_hot
.endc
.end
