Shaper half: charge injection on the history nodes at a common-mode level of 0.2 V from vdd/2
* written by python -m samsha.benches from benches/shaper/history.sp.j2 and samsha.schedule

.param vdd=1.2

vsupply vdd 0 {vdd}
* the network has no signal, so every node sits on this level but for what the switches inject
vcm vcm 0 {vdd/2 + 0.2}
vcm1 h1 0 {vdd/2 + 0.2}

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


* one half behind the block's own phase drivers, start held low
vstart start 0 0
xn h1 out vcm vdd 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper_network

.control
save v(xn.xh.bus) v(h1) v(xn.xh.h2) v(xn.xh.h3) v(xn.xh.i11) v(xn.xh.i12) v(xn.xh.i13) v(xn.xh.i21) v(xn.xh.i22) v(xn.xh.i23) v(xn.xh.i31) v(xn.xh.i32) v(xn.xh.i33) v(xn.xh.i41) v(xn.xh.i42) v(xn.xh.i43) v(out) v(xn.xh.s1) v(xn.xh.s2) v(xn.xh.s3) v(vcm)
tran 0.01n 0.5u 0 0.02n
set wr_singlescale
set wr_vecnames
wrdata shaper_history.txt v(xn.xh.bus) v(h1) v(xn.xh.h2) v(xn.xh.h3) v(xn.xh.i11) v(xn.xh.i12) v(xn.xh.i13) v(xn.xh.i21) v(xn.xh.i22) v(xn.xh.i23) v(xn.xh.i31) v(xn.xh.i32) v(xn.xh.i33) v(xn.xh.i41) v(xn.xh.i42) v(xn.xh.i43) v(out) v(xn.xh.s1) v(xn.xh.s2) v(xn.xh.s3) v(vcm)
.endc

.end
