Capacitor arrays caparray_bin4, caparray_cs, caparray_ch1, caparray_ch4 and caparray_cih: group capacitance and ratio

* a top plate is driven with 1 V of ac, and every other port sits on its own 0 V source,
* so each source carries the current of the capacitance between that top plate and the port alone
vbin4_top bin4_top 0 dc 0 ac 1
vbin4_bot0 bin4_bot0 0 0
vbin4_bot1 bin4_bot1 0 0
vbin4_bot2 bin4_bot2 0 0
vbin4_bot3 bin4_bot3 0 0
vbin4_vss bin4_vss 0 0
xbin4 bin4_top bin4_bot0 bin4_bot1 bin4_bot2 bin4_bot3 bin4_vss caparray_bin4

vcs_top cs_top 0 dc 0 ac 1
vcs_bot0 cs_bot0 0 0
vcs_bot1 cs_bot1 0 0
vcs_bot2 cs_bot2 0 0
vcs_bot3 cs_bot3 0 0
vcs_bot4 cs_bot4 0 0
vcs_bot5 cs_bot5 0 0
vcs_vss cs_vss 0 0
xcs cs_top cs_bot0 cs_bot1 cs_bot2 cs_bot3 cs_bot4 cs_bot5 cs_vss caparray_cs

vch1_top ch1_top 0 dc 0 ac 1
vch1_bot0 ch1_bot0 0 0
vch1_vss ch1_vss 0 0
xch1 ch1_top ch1_bot0 ch1_vss caparray_ch1

vch4_top ch4_top 0 dc 0 ac 1
vch4_bot0 ch4_bot0 0 0
vch4_vss ch4_vss 0 0
xch4 ch4_top ch4_bot0 ch4_vss caparray_ch4

* the top plates of cih are driven one at a time, top0 first
vcih_top0 cih_top0 0 dc 0 ac 1
vcih_top1 cih_top1 0 dc 0 ac 0
vcih_top2 cih_top2 0 dc 0 ac 0
vcih_bot cih_bot 0 0
vcih_vss cih_vss 0 0
xcih cih_top0 cih_top1 cih_top2 cih_bot cih_vss caparray_cih

.control
* the reading is C / (1 + (omega R C)^2), so at 1 MHz the 55 mohm series resistor of a unit
* (5.5 fs) moves it by 1e-15, and 160 ohm of wiring on 1 pF by 1e-6
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* bin4, binary bits of 1, 2, 4 and 8 units
let bin4_bit0_ff = imag(i(vbin4_bot0)) / omega * 1e15
let bin4_bit1_ff = imag(i(vbin4_bot1)) / omega * 1e15
let bin4_bit2_ff = imag(i(vbin4_bot2)) / omega * 1e15
let bin4_bit3_ff = imag(i(vbin4_bot3)) / omega * 1e15
let bin4_total_ff = bin4_bit0_ff + bin4_bit1_ff + bin4_bit2_ff + bin4_bit3_ff
let bin4_top_vss_ff = imag(i(vbin4_vss)) / omega * 1e15
let bin4_unit_ff = bin4_total_ff / 15
let bin4_bit0_ratio_pct = 100 * (bin4_bit0_ff / 1) / bin4_unit_ff - 100
let bin4_bit1_ratio_pct = 100 * (bin4_bit1_ff / 2) / bin4_unit_ff - 100
let bin4_bit2_ratio_pct = 100 * (bin4_bit2_ff / 4) / bin4_unit_ff - 100
let bin4_bit3_ratio_pct = 100 * (bin4_bit3_ff / 8) / bin4_unit_ff - 100
print bin4_bit0_ff bin4_bit1_ff bin4_bit2_ff bin4_bit3_ff bin4_total_ff bin4_top_vss_ff
print bin4_bit0_ratio_pct bin4_bit1_ratio_pct bin4_bit2_ratio_pct bin4_bit3_ratio_pct

* cs, code bits of 1, 2 and 4 units, then the parts of 4, 2 and 2 units on pis1 to pis3
let cs_bit0_ff = imag(i(vcs_bot0)) / omega * 1e15
let cs_bit1_ff = imag(i(vcs_bot1)) / omega * 1e15
let cs_bit2_ff = imag(i(vcs_bot2)) / omega * 1e15
let cs_part0_ff = imag(i(vcs_bot3)) / omega * 1e15
let cs_part1_ff = imag(i(vcs_bot4)) / omega * 1e15
let cs_part2_ff = imag(i(vcs_bot5)) / omega * 1e15
let cs_total_ff = cs_bit0_ff + cs_bit1_ff + cs_bit2_ff + cs_part0_ff + cs_part1_ff + cs_part2_ff
let cs_top_vss_ff = imag(i(vcs_vss)) / omega * 1e15
let cs_unit_ff = cs_total_ff / 15
let cs_bit0_ratio_pct = 100 * (cs_bit0_ff / 1) / cs_unit_ff - 100
let cs_bit1_ratio_pct = 100 * (cs_bit1_ff / 2) / cs_unit_ff - 100
let cs_bit2_ratio_pct = 100 * (cs_bit2_ff / 4) / cs_unit_ff - 100
let cs_part0_ratio_pct = 100 * (cs_part0_ff / 4) / cs_unit_ff - 100
let cs_part1_ratio_pct = 100 * (cs_part1_ff / 2) / cs_unit_ff - 100
let cs_part2_ratio_pct = 100 * (cs_part2_ff / 2) / cs_unit_ff - 100
print cs_bit0_ff cs_bit1_ff cs_bit2_ff cs_part0_ff cs_part1_ff cs_part2_ff cs_total_ff cs_top_vss_ff
print cs_bit0_ratio_pct cs_bit1_ratio_pct cs_bit2_ratio_pct cs_part0_ratio_pct cs_part1_ratio_pct cs_part2_ratio_pct

* ch1 and ch4, one group of 3 units each
let ch1_total_ff = imag(i(vch1_bot0)) / omega * 1e15
let ch1_top_vss_ff = imag(i(vch1_vss)) / omega * 1e15
let ch4_total_ff = imag(i(vch4_bot0)) / omega * 1e15
let ch4_top_vss_ff = imag(i(vch4_vss)) / omega * 1e15
print ch1_total_ff ch1_top_vss_ff ch4_total_ff ch4_top_vss_ff

* cih, three groups of 5 units on their own top plates over the shared bottom plate. Each run reads
* one top plate, and the ratios take the earlier runs' figures from their own plots
let cih_top0_ff = imag(i(vcih_bot)) / omega * 1e15
let cih_top0_vss_ff = imag(i(vcih_vss)) / omega * 1e15
print cih_top0_ff cih_top0_vss_ff
set cih_run0 = $curplot

alter @vcih_top0[acmag] = 0
alter @vcih_top1[acmag] = 1
ac lin 1 1meg 1meg
let cih_top1_ff = imag(i(vcih_bot)) / (2 * pi * real(frequency)) * 1e15
let cih_top1_vss_ff = imag(i(vcih_vss)) / (2 * pi * real(frequency)) * 1e15
print cih_top1_ff cih_top1_vss_ff
set cih_run1 = $curplot

alter @vcih_top1[acmag] = 0
alter @vcih_top2[acmag] = 1
ac lin 1 1meg 1meg
let cih_top2_ff = imag(i(vcih_bot)) / (2 * pi * real(frequency)) * 1e15
let cih_top2_vss_ff = imag(i(vcih_vss)) / (2 * pi * real(frequency)) * 1e15
let cih_total_ff = {$cih_run0}.cih_top0_ff + {$cih_run1}.cih_top1_ff + cih_top2_ff
let cih_unit_ff = cih_total_ff / 15
let cih_top0_ratio_pct = 100 * ({$cih_run0}.cih_top0_ff / 5) / cih_unit_ff - 100
let cih_top1_ratio_pct = 100 * ({$cih_run1}.cih_top1_ff / 5) / cih_unit_ff - 100
let cih_top2_ratio_pct = 100 * (cih_top2_ff / 5) / cih_unit_ff - 100
print cih_top2_ff cih_top2_vss_ff cih_total_ff
print cih_top0_ratio_pct cih_top1_ratio_pct cih_top2_ratio_pct
.endc

.end
