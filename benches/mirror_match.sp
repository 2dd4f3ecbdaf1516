1:1 mirror match at 2 uA with equal drain voltages

Vsupply vdd 0 {vdd}
Iin vdd in dc 2u
Xdut in out 0 mirror_1to1_2u

* output drain held at the diode voltage
* i(Vsense) is the current that flows from copy into the OUT drain, so it is positive
Ecopy copy 0 in 0 1
Vsense copy out dc 0

.control
op
let error_pct = 100 * (i(Vsense) / @Iin[dc] - 1)
print error_pct
.endc
.end
