gm-cell on the real CH1 load: gain, distortion, CH1 swing and current at 100 kHz, 200 mVpp differential
* written by python -m samsha.benches from benches/gmcell/thd.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vheld vdd_held 0 {vdd}

* phase sources, from samsha.schedule
vph1 ph1 0 pulse(0 {vdd} 0.475n 0.05n 0.05n 18.95n 100n)
vph2 ph2 0 pulse(0 {vdd} 20.475n 0.05n 0.05n 18.95n 100n)
vph3 ph3 0 pulse(0 {vdd} 40.475n 0.05n 0.05n 18.95n 100n)
vph4 ph4 0 pulse(0 {vdd} 60.475n 0.05n 0.05n 18.95n 100n)
vph5 ph5 0 pulse(0 {vdd} 80.475n 0.05n 0.05n 18.95n 100n)
vpis1 pis1 0 pulse({vdd} 0 3.975n 0.05n 0.05n 11.95n 100n)
vpis2 pis2 0 pulse({vdd} 0 7.975n 0.05n 0.05n 3.95n 100n)
vpis3 pis3 0 pulse({vdd} 0 3.975n 0.05n 0.05n 11.95n 100n)
vpih1 pih1 0 pulse(0 {vdd} 5.475n 0.05n 0.05n 3.95n 20n)
vpih2 pih2 0 pulse(0 {vdd} 10.475n 0.05n 0.05n 3.95n 20n)
vpih3 pih3 0 pulse(0 {vdd} 15.475n 0.05n 0.05n 3.95n 20n)
vph2b ph2b 0 pulse({vdd} 0 20.475n 0.05n 0.05n 18.95n 100n)
vph4b ph4b 0 pulse({vdd} 0 60.475n 0.05n 0.05n 18.95n 100n)

* start is high for the first 1.0 us, as in every bench of the cell
vstart start 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)

* the tone's phase puts the coupling network's steady-state response at a zero crossing as start falls,
* so no decaying term is left on the coupling capacitors
vinp inp 0 dc {vdd/2} sin({vdd/2} 0.05 100000 0 0 -36.9969)
vinn inn 0 dc {vdd/2} sin({vdd/2} -0.05 100000 0 0 -36.9969)

.model sampler sw vt={vdd/2} vh=0 ron=10 roff=1e12
vcmref cmref 0 {vdd/2}

* bandwidth code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}


xdut inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vsensep outp hp 0
vsensen outn hn 0
* CH1 of both halves as drawn in the shaper: the shaper without its gm-cell, at the nominal code
xload hp hn out4p out4n vcm vdd 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper_load
* the shaper's output load on each output: a static capacitor, and a sampled one that takes the output
* in ph5 and is reset to the common mode in ph1
cstaticp out4p 0 100f
csampledp samplep 0 100f
stakep out4p samplep ph5 0 sampler
sresetp samplep cmref ph1 0 sampler
cstaticn out4n 0 100f
csampledn samplen 0 100f
staken out4n samplen ph5 0 sampler
sresetn samplen cmref ph1 0 sampler

* a second cell with its outputs held at vdd/2 gives the transconductance alone
xheld inp inn heldp heldn vcm_held start ph2 ph2b ph4 ph4b vdd_held 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb) @n.xdut.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xmpp.nsg13_lv_pmos[vdss] @n.xdut.xmnn.nsg13_lv_nmos[vdss] @n.xdut.xmpn.nsg13_lv_pmos[vdss]
* the largest step comes from the convergence run of the datasheet
tran 0.1n 12u 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata gmcell_thd.txt v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb) @n.xdut.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xmpp.nsg13_lv_pmos[vdss] @n.xdut.xmnn.nsg13_lv_nmos[vdss] @n.xdut.xmpn.nsg13_lv_pmos[vdss]
.endc

.end
