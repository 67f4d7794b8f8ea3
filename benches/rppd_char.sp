rppd resistors rppd_20k and rppd_200k: resistance and temperature coefficient

.param delta=0.1

* each resistor sits between two sources delta apart, centred on its body at 0 V
vp20k p20k 0 {delta/2}
vn20k n20k 0 {-delta/2}
x20k p20k n20k 0 rppd_20k
vp200k p200k 0 {delta/2}
vn200k n200k 0 {-delta/2}
x200k p200k n200k 0 rppd_200k

* the corner's temperature as a voltage, from which the sweep below is set
btemp temp 0 v=temper

.control
op

* resistance in kohm at the corner's temperature
let rppd_20k_kohm = (v(p20k) - v(n20k)) / -i(vp20k) / 1000
let rppd_200k_kohm = (v(p200k) - v(n200k)) / -i(vp200k) / 1000
print rppd_20k_kohm rppd_200k_kohm

* a dc sweep of temp, 10 K either side of the corner, keeps the three readings in one plot.
* option temp in the control block changes the temperature too, but the values carried
* between plots by $& keep only 6 digits, too few for a difference of 0.3 %
let cool = v(temp) - 10
let warm = v(temp) + 10
dc temp $&cool $&warm 10
let r20k = (v(p20k) - v(n20k)) / -i(vp20k)
let r200k = (v(p200k) - v(n200k)) / -i(vp200k)

* first-order coefficient in ppm/K, the central difference against the corner's resistance
let rppd_20k_tc_ppm = (r20k[2] - r20k[0]) / 20 / r20k[1] * 1e6
let rppd_200k_tc_ppm = (r200k[2] - r200k[0]) / 20 / r200k[1] * 1e6
print rppd_20k_tc_ppm rppd_200k_tc_ppm
.endc

.end
