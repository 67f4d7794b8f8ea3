gm-cell on the real CH1 load: gain, distortion, CH1 swing and current at {{ tone_khz }} kHz, {{ tone_mvpp }} mVpp differential
* written by python -m samsha.benches from benches/gmcell/thd.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common with context %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vheld vdd_held 0 {vdd}

{{ common.phases(sources) }}
* start is high for the first {{ start_us }} us, as in every bench of the cell
vstart start 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)

* the tone's phase puts the coupling network's steady-state response at a zero crossing as start falls,
* so no decaying term is left on the coupling capacitors
vinp inp 0 dc {vdd/2} sin({vdd/2} {{ tone_amplitude }} {{ tone_hz }} 0 0 {{ tone_phase }})
vinn inn 0 dc {vdd/2} sin({vdd/2} -{{ tone_amplitude }} {{ tone_hz }} 0 0 {{ tone_phase }})

{{ common.load_common(code_bits) }}

xdut inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vsensep outp hp 0
vsensen outn hn 0
{{ common.load("", "hp", "hn", "vcm", "vdd", "start") }}

* a second cell with its outputs held at vdd/2 gives the transconductance alone
xheld inp inn heldp heldn vcm_held start ph2 ph2b ph4 ph4b vdd_held 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) {{ common.lines("xdut") }} {{ saturation | join(" ") }}
* the largest step comes from the convergence run of the datasheet
tran 0.1n {{ stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_thd.txt v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) {{ common.lines("xdut") }} {{ saturation | join(" ") }}
.endc

.end
