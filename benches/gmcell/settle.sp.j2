gm-cell settling after start falls: transconductance at {{ settle_khz }} kHz, window by window, with the outputs held at vdd/2
* written by python -m samsha.benches from benches/gmcell/settle.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common with context %}
.param vdd=1.2

vdut vdd_dut 0 {vdd}

{{ common.phases(cell_sources) }}
vstart start 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)

vinp inp 0 dc {vdd/2} sin({vdd/2} {{ settle_amplitude }} {{ settle_hz }} 0 0 {{ settle_phase }})
vinn inn 0 dc {vdd/2} sin({vdd/2} -{{ settle_amplitude }} {{ settle_hz }} 0 0 {{ settle_phase }})

xdut inp inn heldp heldn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save i(vheldp) i(vheldn) {{ common.lines("xdut") }}
tran 0.1n {{ settle_stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_settle.txt i(vheldp) i(vheldn) {{ common.lines("xdut") }}
.endc

.end
