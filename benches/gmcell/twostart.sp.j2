gm-cell started for {{ start_us }} us against the same cell started for {{ long_start_us }} us, each on the real CH1 load, {{ settle_khz }} kHz at {{ settle_mvpp }} mVpp differential
* written by python -m samsha.benches from benches/gmcell/twostart.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common with context %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

{{ common.phases(sources) }}
vstart start 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)
vstartlong start_long 0 pwl(0 {vdd} {{ long_start_us }}u {vdd} {{ long_start_us + 0.001 }}u 0)

* both starts fall at a zero crossing of the tone's high-passed steady state
vinp inp 0 dc {vdd/2} sin({vdd/2} {{ settle_amplitude }} {{ settle_hz }} 0 0 {{ settle_phase }})
vinn inn 0 dc {vdd/2} sin({vdd/2} -{{ settle_amplitude }} {{ settle_hz }} 0 0 {{ settle_phase }})

{{ common.load_common(code_bits) }}

xdut inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
{{ common.load("", "outp", "outn", "vcm", "vdd", "start") }}

xlong inp inn longp longn vcm_long start_long ph2 ph2b ph4 ph4b vdd 0 gmcell
{{ common.load("long", "longp", "longn", "vcm_long", "vdd", "start_long") }}

.control
save v(outp) v(outn) v(longp) v(longn) v(out4p) v(out4n) v(out4longp) v(out4longn) {{ twostart_gates | join(" ") }} {{ twostart_lines | join(" ") }}
tran 0.1n {{ twostart_stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_twostart.txt v(outp) v(outn) v(longp) v(longn) v(out4p) v(out4n) v(out4longp) v(out4longn) {{ twostart_gates | join(" ") }} {{ twostart_lines | join(" ") }}
.endc

.end
