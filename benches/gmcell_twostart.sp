gm-cell started for 1.5 us against the same cell started for 20.5 us, each on the real CH1 load, 1000 kHz at 20 mVpp differential
* written by python -m samsha.benches from benches/gmcell/twostart.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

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

vstart start 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vstartlong start_long 0 pwl(0 {vdd} 20.5u {vdd} 20.501u 0)

* both starts fall at a zero crossing of the tone's high-passed steady state
vinp inp 0 dc {vdd/2} sin({vdd/2} 0.005 1e+06 0 0 179.9003)
vinn inn 0 dc {vdd/2} sin({vdd/2} -0.005 1e+06 0 0 179.9003)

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
xloadp outp vcm vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load
xloadn outn vcm vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load

xlong inp inn longp longn vcm_long start_long ph2 ph2b ph4 ph4b vdd 0 gmcell
xloadlp longp vcm_long vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load
xloadln longn vcm_long vdd 0 ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b ch1_load

.control
save v(outp) v(outn) v(longp) v(longn) v(xdut.gnp) v(xdut.gpp) v(xdut.gnn) v(xdut.gpn) v(xlong.gnp) v(xlong.gpp) v(xlong.gnn) v(xlong.gpn) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb)
tran 0.1n 22.5u 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata gmcell_twostart.txt v(outp) v(outn) v(longp) v(longn) v(xdut.gnp) v(xdut.gpp) v(xdut.gnn) v(xdut.gpn) v(xlong.gnp) v(xlong.gpp) v(xlong.gnn) v(xlong.gpn) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmfb)
.endc

.end
