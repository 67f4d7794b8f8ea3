Capacitor arrays caparray_ch4 and caparray_cs: bit capacitance and ratio

* the top plate is driven with 1 V of ac, and every other port sits on its own 0 V source,
* so each source carries the current of the capacitance between the top and that port alone
vch4_top ch4_top 0 dc 0 ac 1
vch4_bot0 ch4_bot0 0 0
vch4_bot1 ch4_bot1 0 0
vch4_bot2 ch4_bot2 0 0
vch4_bot3 ch4_bot3 0 0
vch4_vss ch4_vss 0 0
xch4 ch4_top ch4_bot0 ch4_bot1 ch4_bot2 ch4_bot3 ch4_vss caparray_ch4

vcs_top cs_top 0 dc 0 ac 1
vcs_bot0 cs_bot0 0 0
vcs_bot1 cs_bot1 0 0
vcs_bot2 cs_bot2 0 0
vcs_bot3 cs_bot3 0 0
vcs_vss cs_vss 0 0
xcs cs_top cs_bot0 cs_bot1 cs_bot2 cs_bot3 cs_vss caparray_cs

.control
* the reading is C / (1 + (omega R C)^2), so at 1 MHz the 55 mohm series resistor of a unit
* (5.5 fs) moves it by 1e-15, and 160 ohm of wiring on 1 pF by 1e-6
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* ch4, binary bits of 1, 2, 4 and 8 units
let ch4_bit0_ff = imag(i(vch4_bot0)) / omega * 1e15
let ch4_bit1_ff = imag(i(vch4_bot1)) / omega * 1e15
let ch4_bit2_ff = imag(i(vch4_bot2)) / omega * 1e15
let ch4_bit3_ff = imag(i(vch4_bot3)) / omega * 1e15
let ch4_total_ff = ch4_bit0_ff + ch4_bit1_ff + ch4_bit2_ff + ch4_bit3_ff
let ch4_top_vss_ff = imag(i(vch4_vss)) / omega * 1e15
let ch4_unit_ff = ch4_total_ff / 15
let ch4_bit0_ratio_pct = 100 * (ch4_bit0_ff / 1) / ch4_unit_ff - 100
let ch4_bit1_ratio_pct = 100 * (ch4_bit1_ff / 2) / ch4_unit_ff - 100
let ch4_bit2_ratio_pct = 100 * (ch4_bit2_ff / 4) / ch4_unit_ff - 100
let ch4_bit3_ratio_pct = 100 * (ch4_bit3_ff / 8) / ch4_unit_ff - 100
print ch4_bit0_ff ch4_bit1_ff ch4_bit2_ff ch4_bit3_ff ch4_total_ff ch4_top_vss_ff
print ch4_bit0_ratio_pct ch4_bit1_ratio_pct ch4_bit2_ratio_pct ch4_bit3_ratio_pct

* cs, parts of 4, 2, 2 and 4 units
let cs_part0_ff = imag(i(vcs_bot0)) / omega * 1e15
let cs_part1_ff = imag(i(vcs_bot1)) / omega * 1e15
let cs_part2_ff = imag(i(vcs_bot2)) / omega * 1e15
let cs_part3_ff = imag(i(vcs_bot3)) / omega * 1e15
let cs_total_ff = cs_part0_ff + cs_part1_ff + cs_part2_ff + cs_part3_ff
let cs_top_vss_ff = imag(i(vcs_vss)) / omega * 1e15
let cs_unit_ff = cs_total_ff / 12
let cs_part0_ratio_pct = 100 * (cs_part0_ff / 4) / cs_unit_ff - 100
let cs_part1_ratio_pct = 100 * (cs_part1_ff / 2) / cs_unit_ff - 100
let cs_part2_ratio_pct = 100 * (cs_part2_ff / 2) / cs_unit_ff - 100
let cs_part3_ratio_pct = 100 * (cs_part3_ff / 4) / cs_unit_ff - 100
print cs_part0_ff cs_part1_ff cs_part2_ff cs_part3_ff cs_total_ff cs_top_vss_ff
print cs_part0_ratio_pct cs_part1_ratio_pct cs_part2_ratio_pct cs_part3_ratio_pct
.endc

.end
