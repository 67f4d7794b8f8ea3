Shaper with its output load: 3 us of the multi-tone input from a cold start, for the cost of a simulated microsecond
* written by python -m samsha.benches from benches/shaper/long.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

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

* start is high for the first 1.0 us, as in every bench of the block
vstart start 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)

* bandwidth code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}

* differential tones, each a whole bin of the record and started at the coupling's steady-state phase
vinp0 inp inp1 sin(0 0.003 50000 0 0 -19.9933)
vinn0 inn inn1 sin(0 -0.003 50000 0 0 -19.9933)
vinp1 inp1 inp2 sin(0 0.003 100000 0 0 -36.9969)
vinn1 inn1 inn2 sin(0 -0.003 100000 0 0 -36.9969)
vinp2 inp2 inp3 sin(0 0.003 200000 0 0 -72.4985)
vinn2 inn2 inn3 sin(0 -0.003 200000 0 0 -72.4985)
vinp3 inp3 inp4 sin(0 0.003 300000 0 0 -108.3323)
vinn3 inn3 inn4 sin(0 -0.003 300000 0 0 -108.3323)
vinp4 inp4 inp5 sin(0 0.003 350000 0 0 -126.2849)
vinn4 inn4 inn5 sin(0 -0.003 350000 0 0 -126.2849)
vinp5 inp5 inp6 sin(0 0.003 400000 0 0 -144.2493)
vinn5 inn5 inn6 sin(0 -0.003 400000 0 0 -144.2493)
vinp6 inp6 inp7 sin(0 0.003 450000 0 0 -162.2216)
vinn6 inn6 inn7 sin(0 -0.003 450000 0 0 -162.2216)
vinp7 inp7 inp8 sin(0 0.003 500000 0 0 179.8006)
vinn7 inn7 inn8 sin(0 -0.003 500000 0 0 179.8006)
vinp8 inp8 inp9 sin(0 0.003 550000 0 0 161.8187)
vinn8 inn8 inn9 sin(0 -0.003 550000 0 0 161.8187)
vinp9 inp9 inp10 sin(0 0.003 600000 0 0 143.8338)
vinn9 inn9 inn10 sin(0 -0.003 600000 0 0 143.8338)
vinp10 inp10 inp11 sin(0 0.003 650000 0 0 125.8466)
vinn10 inn10 inn11 sin(0 -0.003 650000 0 0 125.8466)
vinp11 inp11 inp12 sin(0 0.003 700000 0 0 107.8576)
vinn11 inn11 inn12 sin(0 -0.003 700000 0 0 107.8576)
vinp12 inp12 inp13 sin(0 0.003 1e+06 0 0 -0.0997)
vinn12 inn12 inn13 sin(0 -0.003 1e+06 0 0 -0.0997)
vinp13 inp13 inp14 sin(0 0.003 1.5e+06 0 0 179.9335)
vinn13 inn13 inn14 sin(0 -0.003 1.5e+06 0 0 179.9335)
vinp14 inp14 inp15 sin(0 0.003 2e+06 0 0 -0.0499)
vinn14 inn14 inn15 sin(0 -0.003 2e+06 0 0 -0.0499)
vinp15 inp15 inp16 sin(0 0.02 3e+06 0 0 -0.0332)
vinn15 inn15 inn16 sin(0 -0.02 3e+06 0 0 -0.0332)
vinp_dc inp16 0 {vdd/2}
vinn_dc inn16 0 {vdd/2}

xdut inp inn outp outn vdd_dut 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper

* output load of each output: a static capacitor, and a sampled one that takes the output in ph5 and is
* reset to the common mode in ph1, as the next stage's sampling capacitor would be
.model sampler sw vt={vdd/2} vh=0 ron=10 roff=1e12
vcmref cmref 0 {vdd/2}
cstatic_outp outp 0 100f
csampled_outp sample_outp 0 100f
stake_outp outp sample_outp ph5 0 sampler
sreset_outp sample_outp cmref ph1 0 sampler
cstatic_outn outn 0 100f
csampled_outn sample_outn 0 100f
stake_outn outn sample_outn ph5 0 sampler
sreset_outn sample_outn cmref ph1 0 sampler


.control
save v(outp) v(outn) v(vdd_dut) i(vdut) v(xdut.xgm.vbn) v(xdut.xgm.vbp) v(xdut.xgm.vcmfb)
tran 0.1n 3u 0u 1n
set wr_singlescale
set wr_vecnames
wrdata shaper_cost.txt v(outp) v(outn) v(vdd_dut) i(vdut) v(xdut.xgm.vbn) v(xdut.xgm.vbp) v(xdut.xgm.vcmfb)
.endc

.end
