Current mirrors mirror_n1x1 and mirror_p1x4: current ratio and output resistance

.param vdd=1.2
.param ilow=2.5u
.param ihigh=10u

* at the default reltol of 1e-3 a diode-connected input may stop 0.3 mV from its current,
* which moves the output by several tenths of a percent
.option reltol=1e-6 vntol=1e-9

vsupply vdd 0 {vdd}

* each output is held at vdd/2 and carries 1 V of ac for the output resistance.
* 10 uA into mirror_n1x1 and 2.5 uA into mirror_p1x4 give the 10 uA of a pair at 5 uA a side

* mirror_n1x1
in1x1_low vdd n1x1_low_in {ilow}
vn1x1_low n1x1_low_out 0 dc {vdd/2} ac 1
xn1x1_low n1x1_low_in n1x1_low_out 0 0 mirror_n1x1
in1x1_high vdd n1x1_high_in {ihigh}
vn1x1_high n1x1_high_out 0 dc {vdd/2} ac 1
xn1x1_high n1x1_high_in n1x1_high_out 0 0 mirror_n1x1

* mirror_p1x4, with s and b at vdd
ip1x4_low p1x4_low_in 0 {ilow}
vp1x4_low p1x4_low_out 0 dc {vdd/2} ac 1
xp1x4_low p1x4_low_in p1x4_low_out vdd vdd mirror_p1x4
ip1x4_high p1x4_high_in 0 {ihigh}
vp1x4_high p1x4_high_out 0 dc {vdd/2} ac 1
xp1x4_high p1x4_high_in p1x4_high_out vdd vdd mirror_p1x4

* a start near the answer, because from 0 V the diode-connected inputs are off and the
* operating point needs gmin stepping
.nodeset v(n1x1_low_in)=0.3 v(n1x1_high_in)=0.3 v(p1x4_low_in)={vdd-0.5} v(p1x4_high_in)={vdd-0.5}

.control
op

* ratio error in %, output current against ratio times input current
* the output source feeds the nMOS drain and takes the current of the pMOS drain
let n1x1_ratio_low_pct = 100 * (-i(vn1x1_low) / (1 * @in1x1_low[dc]) - 1)
let n1x1_ratio_high_pct = 100 * (-i(vn1x1_high) / (1 * @in1x1_high[dc]) - 1)
let p1x4_ratio_low_pct = 100 * (i(vp1x4_low) / (4 * @ip1x4_low[dc]) - 1)
let p1x4_ratio_high_pct = 100 * (i(vp1x4_high) / (4 * @ip1x4_high[dc]) - 1)
print n1x1_ratio_low_pct n1x1_ratio_high_pct p1x4_ratio_low_pct p1x4_ratio_high_pct

ac lin 1 1k 1k

* output resistance in kohm
* for both types the current of the output source falls as its voltage rises
let n1x1_rout_low_kohm = -1 / real(i(vn1x1_low)) / 1000
let n1x1_rout_high_kohm = -1 / real(i(vn1x1_high)) / 1000
let p1x4_rout_low_kohm = -1 / real(i(vp1x4_low)) / 1000
let p1x4_rout_high_kohm = -1 / real(i(vp1x4_high)) / 1000
print n1x1_rout_low_kohm n1x1_rout_high_kohm p1x4_rout_low_kohm p1x4_rout_high_kohm
.endc

.end
