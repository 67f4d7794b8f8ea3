gm-cell on the real CH1 load, short record: gain, CH1 common mode, headroom, current and bias line movement at {{ load_khz }} kHz, {{ tone_mvpp }} mVpp differential
* written by python -m samsha.benches from benches/gmcell/load.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common with context %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

{{ common.phases(sources) }}
* start is high for the first {{ start_us }} us, as in every bench of the cell
vstart start 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)

vinp inp 0 dc {vdd/2} sin({vdd/2} {{ tone_amplitude }} {{ load_hz }} 0 0 {{ load_phase }})
vinn inn 0 dc {vdd/2} sin({vdd/2} -{{ tone_amplitude }} {{ load_hz }} 0 0 {{ load_phase }})

{{ common.load_common(code_bits) }}

xdut inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
{{ common.load("", "outp", "outn", "vcm", "vdd", "start") }}

.control
save v(outp) v(outn) v(vdd_dut) i(vdut) {{ common.lines("xdut") }} {{ saturation | join(" ") }}
tran 0.1n {{ load_stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_load.txt v(outp) v(outn) v(vdd_dut) i(vdut) {{ common.lines("xdut") }} {{ saturation | join(" ") }}
.endc

.end
