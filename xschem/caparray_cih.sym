v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="samsha.views from cells/caparray_cih.spice"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=top0 dir=inout}
T {top0} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=top1 dir=inout}
T {top1} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=top2 dir=inout}
T {top2} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=bot dir=inout}
T {bot} -55 24 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
T {vss} 55 -36 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 55 0 0 0.2 0.2 {}
