Shaper half: residual of every switch window, with the block's switches, drivers and capacitor arrays
* written by python -m samsha.benches from benches/shaper/settle.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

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

* bandwidth code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}

* a current into CH1 only in the first sub-phase of phases 2 to 5, while CH1 is joined to nothing, gives
* every node its own level without flowing through any closed switch
vgate gate 0 pwl(0 0 20.45n 0 20.55n 1 24.45n 1 24.55n 0 40.45n 0 40.55n 1 44.45n 1 44.55n 0 60.45n 0 60.55n 1 64.45n 1 64.55n 0 80.45n 0 80.55n 1 84.45n 1 84.55n 0 100n 0 r=0)
vmodulation modulation 0 sin(0 1 1.37e+06)
bdrive 0 h1 i = 6e-6 * v(gate) * v(modulation)

* one half behind the block's own phase drivers, start held low
vstart start 0 0
xn h1 out vcm vdd 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper_network

* residuals of 1e-3 of a spread of 10 mV need a tighter tolerance than the default
.option reltol=1e-5

.control
save v(xn.xh.bus) v(h1) v(xn.xh.h2) v(xn.xh.h3) v(xn.xh.i11) v(xn.xh.i12) v(xn.xh.i13) v(xn.xh.i21) v(xn.xh.i22) v(xn.xh.i23) v(xn.xh.i31) v(xn.xh.i32) v(xn.xh.i33) v(xn.xh.i41) v(xn.xh.i42) v(xn.xh.i43) v(out) v(xn.xh.s1) v(xn.xh.s2) v(xn.xh.s3) v(vcm)
tran 0.01n 0.6u 0 0.02n
set wr_singlescale
set wr_vecnames
wrdata shaper_settle.txt v(xn.xh.bus) v(h1) v(xn.xh.h2) v(xn.xh.h3) v(xn.xh.i11) v(xn.xh.i12) v(xn.xh.i13) v(xn.xh.i21) v(xn.xh.i22) v(xn.xh.i23) v(xn.xh.i31) v(xn.xh.i32) v(xn.xh.i33) v(xn.xh.i41) v(xn.xh.i42) v(xn.xh.i43) v(out) v(xn.xh.s1) v(xn.xh.s2) v(xn.xh.s3) v(vcm)
.endc

.end
