v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="samsha.views from cells/shaper.spice"
}
V {}
S {}
E {}
B 4 -60 -200 60 200 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=inp dir=in}
T {inp} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=inn dir=in}
T {inn} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=outp dir=out}
T {outp} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=outn dir=out}
T {outn} -55 -126 0 0 0.2 0.2 {}
L 4 60 -180 80 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=vdd dir=inout}
T {vdd} 55 -186 0 1 0.2 0.2 {}
L 4 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=vss dir=inout}
T {vss} 55 -166 0 1 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ph1 dir=inout}
T {ph1} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ph2 dir=in}
T {ph2} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ph3 dir=inout}
T {ph3} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ph4 dir=in}
T {ph4} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ph5 dir=inout}
T {ph5} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pis1 dir=inout}
T {pis1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pis2 dir=inout}
T {pis2} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pis3 dir=inout}
T {pis3} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pih1 dir=inout}
T {pih1} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pih2 dir=inout}
T {pih2} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=pih3 dir=inout}
T {pih3} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=code0 dir=inout}
T {code0} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=code1 dir=inout}
T {code1} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=code2 dir=inout}
T {code2} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=start dir=in}
T {start} -55 174 0 0 0.2 0.2 {}
T {@symname} -60 -220 0 0 0.25 0.25 {}
T {@name} -60 205 0 0 0.2 0.2 {}
