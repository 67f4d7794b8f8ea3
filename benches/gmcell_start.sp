gm-cell start-up from a supply ramp on the real CH1 load, with start held for 20.0 us
* written by python -m samsha.benches from benches/gmcell/start.sp.j2 and samsha.schedule

.param vdd=1.2

* the cell and its load take their supply from vramp, which rises from 0 V in 0.2 us, and start rises
* with it
vramp vdd_ramp 0 pwl(0 0 0.2u {vdd})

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

vstart start 0 pwl(0 0 0.2u {vdd} 20.0u {vdd} 20.001u 0)

vin in 0 {vdd/2}

.model sampler sw vt={vdd/2} vh=0 ron=10 roff=1e12
vcmref cmref 0 {vdd/2}

* bandwidth code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}


xramp in in outp outn vcm start ph2 ph2b ph4 ph4b vdd_ramp 0 gmcell
* CH1 of both halves as drawn in the shaper: the shaper without its gm-cell, at the nominal code
xload outp outn out4p out4n vcm vdd_ramp 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper_load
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

.control
save v(outp) v(outn) v(out4p) v(out4n) v(vdd_ramp) v(xramp.vgr) v(xramp.vbp) v(xramp.vbn) v(xramp.vcmfb)
tran 0.1n 22u 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata gmcell_start.txt v(outp) v(outn) v(out4p) v(out4n) v(vdd_ramp) v(xramp.vgr) v(xramp.vbp) v(xramp.vbn) v(xramp.vcmfb)
.endc

.end
