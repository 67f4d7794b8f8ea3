Transmission gate tg: small step through the closed switch into a known capacitor

* run in a folder that holds the kit's .spiceinit and both cell netlists, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_tt
.include tg_n4p8.spice
.include tg_n12p24.spice
.temp 27

.param vdd=1.2
.param low=0.55
.param high=0.65
.param cstep=5p

vsupply vdd 0 {vdd}
von en_on 0 {vdd}
voff enb_on 0 0

* 10 ps edge at 1 ns, far shorter than either time constant
vdrive drive 0 pwl(0 {low} 1n {low} 1.01n {high})
xn4p8 drive out4 en_on enb_on vdd 0 tg_n4p8
cstep4 out4 0 {cstep}
xn12p24 drive out12 en_on enb_on vdd 0 tg_n12p24
cstep12 out12 0 {cstep}

.control
tran 10p 40n 0 10p
let n4p8_step_capacitance_f = @cstep4[capacitance]
let n12p24_step_capacitance_f = @cstep12[capacitance]
print n4p8_step_capacitance_f n12p24_step_capacitance_f
set wr_singlescale
set wr_vecnames
wrdata tg_rc_step.txt v(drive) v(out4) v(out12)
.endc

.end
