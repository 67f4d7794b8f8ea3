gm-cell settling after start falls: transconductance at 1000 kHz, window by window, with the outputs held at vdd/2
* written by python -m samsha.benches from benches/gmcell/settle.sp.j2 and samsha.schedule

.param vdd=1.2

vdut vdd_dut 0 {vdd}

* phase sources, from samsha.schedule
vph2 ph2 0 pulse(0 {vdd} 20.475n 0.05n 0.05n 18.95n 100n)
vph2b ph2b 0 pulse({vdd} 0 20.475n 0.05n 0.05n 18.95n 100n)
vph4 ph4 0 pulse(0 {vdd} 60.475n 0.05n 0.05n 18.95n 100n)
vph4b ph4b 0 pulse({vdd} 0 60.475n 0.05n 0.05n 18.95n 100n)

vstart start 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)

vinp inp 0 dc {vdd/2} sin({vdd/2} 0.005 1e+06 0 0 -0.0997)
vinn inn 0 dc {vdd/2} sin({vdd/2} -0.005 1e+06 0 0 -0.0997)

xdut inp inn heldp heldn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save i(vheldp) i(vheldn) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb)
tran 0.1n 9u 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata gmcell_settle.txt i(vheldp) i(vheldn) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb)
.endc

.end
