gm-cell on the real CH1 load: gain, distortion, CH1 swing and current at 100 kHz, 200 mVpp differential
* written by python -m samsha.benches from benches/gmcell/thd.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vheld vdd_held 0 {vdd}

* phase sources, from samsha.schedule
vph1 ph1 0 pulse(0 {vdd} 0.475n 0.05n 0.05n 18.95n 100n)
vph1b ph1b 0 pulse({vdd} 0 0.475n 0.05n 0.05n 18.95n 100n)
vph5 ph5 0 pulse(0 {vdd} 80.475n 0.05n 0.05n 18.95n 100n)
vph5b ph5b 0 pulse({vdd} 0 80.475n 0.05n 0.05n 18.95n 100n)
vpih1 pih1 0 pulse(0 {vdd} 5.475n 0.05n 0.05n 3.95n 20n)
vpih1b pih1b 0 pulse({vdd} 0 5.475n 0.05n 0.05n 3.95n 20n)
vpih2 pih2 0 pulse(0 {vdd} 10.475n 0.05n 0.05n 3.95n 20n)
vpih2b pih2b 0 pulse({vdd} 0 10.475n 0.05n 0.05n 3.95n 20n)
vpih3 pih3 0 pulse(0 {vdd} 15.475n 0.05n 0.05n 3.95n 20n)
vpih3b pih3b 0 pulse({vdd} 0 15.475n 0.05n 0.05n 3.95n 20n)
vpis1 pis1 0 pulse({vdd} 0 3.975n 0.05n 0.05n 11.95n 100n)
vpis1b pis1b 0 pulse(0 {vdd} 3.975n 0.05n 0.05n 11.95n 100n)
vpis2 pis2 0 pulse({vdd} 0 7.975n 0.05n 0.05n 3.95n 100n)
vpis2b pis2b 0 pulse(0 {vdd} 7.975n 0.05n 0.05n 3.95n 100n)
vpis3 pis3 0 pulse({vdd} 0 3.975n 0.05n 0.05n 11.95n 100n)
vpis3b pis3b 0 pulse(0 {vdd} 3.975n 0.05n 0.05n 11.95n 100n)
vph2 ph2 0 pulse(0 {vdd} 20.475n 0.05n 0.05n 18.95n 100n)
vph2b ph2b 0 pulse({vdd} 0 20.475n 0.05n 0.05n 18.95n 100n)
vph4 ph4 0 pulse(0 {vdd} 60.475n 0.05n 0.05n 18.95n 100n)
vph4b ph4b 0 pulse({vdd} 0 60.475n 0.05n 0.05n 18.95n 100n)

* start is high for the first 1.5 us, as in every bench of the cell
vstart start 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)

* the tone's phase puts the coupling network's steady-state response at a zero crossing as start falls,
* so no decaying term is left on the coupling capacitors
vinp inp 0 dc {vdd/2} sin({vdd/2} 0.05 100000 0 0 -54.9969)
vinn inn 0 dc {vdd/2} sin({vdd/2} -0.05 100000 0 0 -54.9969)

* the CH1 load of one half at the former ratios: CH of 5 units, three CIH of 3 units on pih1 to pih3, and Cs of 12 units
* in parts of 4, 2, 2 and 4 on pis1 to pis3, joined to CH1 in ph1 and reset to vcm in ph5; every switch
* is a tg_n4p8 of kit devices
.subckt ch1_switch a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
xp a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
.ends

.subckt ch1_load h vcm vdd vss ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b
xch h vss cap_cmim w=8.11u l=8.11u m=5
xcih1 i1 vss cap_cmim w=8.11u l=8.11u m=3
xsih1 h i1 pih1 pih1b vdd vss ch1_switch
xcih2 i2 vss cap_cmim w=8.11u l=8.11u m=3
xsih2 h i2 pih2 pih2b vdd vss ch1_switch
xcih3 i3 vss cap_cmim w=8.11u l=8.11u m=3
xsih3 h i3 pih3 pih3b vdd vss ch1_switch
xcs1 s1 vss cap_cmim w=8.11u l=8.11u m=4
xsis1 s1 bus pis1 pis1b vdd vss ch1_switch
xcs2 s2 vss cap_cmim w=8.11u l=8.11u m=2
xsis2 s2 bus pis2 pis2b vdd vss ch1_switch
xcs3 s3 vss cap_cmim w=8.11u l=8.11u m=2
xsis3 s3 bus pis3 pis3b vdd vss ch1_switch
xcs4 bus vss cap_cmim w=8.11u l=8.11u m=4
xsph1 bus h ph1 ph1b vdd vss ch1_switch
xsph5 bus vcm ph5 ph5b vdd vss ch1_switch
.ends

xdut inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vsensep outp hp 0
vsensen outn hn 0
xloadp hp vcm vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load
xloadn hn vcm vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load

* a second cell with its outputs held at vdd/2 gives the transconductance alone
xheld inp inn heldp heldn vcm_held start ph2 ph2b ph4 ph4b vdd_held 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb) @n.xdut.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xmpp.nsg13_lv_pmos[vdss] @n.xdut.xmnn.nsg13_lv_nmos[vdss] @n.xdut.xmpn.nsg13_lv_pmos[vdss]
* the largest step comes from the convergence run of the datasheet
tran 0.1n 12.5u 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata gmcell_thd.txt v(hp) v(hn) v(vdd_dut) i(vsensep) i(vsensen) i(vheldp) i(vheldn) i(vdut) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb) @n.xdut.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xmpp.nsg13_lv_pmos[vdss] @n.xdut.xmnn.nsg13_lv_nmos[vdss] @n.xdut.xmpn.nsg13_lv_pmos[vdss]
.endc

.end
