Input-referred offset of the nMOS pair at 1 uA a side with equal drain voltages

Vsupply vdd 0 {vdd}
Xdut da db ga gb tail 0 npair_w8_l2
Itail tail 0 dc 2u

* drains held equal, where the folding pFET current sources hold them
Vdrain hold 0 dc {vdd - 0.2}
Vsensea hold da dc 0
Vsenseb hold db dc 0

* gates about the middle of the followers' output range, split by the offset
Vcommon common 0 dc 1.15
Bgatea ga 0 v = v(common) - v(offset) / 2
Bgateb gb 0 v = v(common) + v(offset) / 2

* The servo sets offset = v(gb) - v(ga) so that both drains carry 1 uA. That is the source in series with GA
* that stands for the mismatch, positive when A conducts more at equal gate voltages. The gain of 1e9 V/A
* against the pair's gm of about 22 uA/V leaves a residual of a few parts in 1e5 of the offset.
Bservo offset 0 v = 1e9 * (i(Vsensea) - i(Vsenseb))

.control
op
let offset_mv = 1000 * v(offset)
print offset_mv
.endc
.end
