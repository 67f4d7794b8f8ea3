v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="samsha.views from cells/caparray_ch1.spice"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=top dir=inout}
T {top} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=bot0 dir=inout}
T {bot0} -55 4 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
T {vss} 55 -16 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.25 0.25 {}
T {@name} -60 35 0 0 0.2 0.2 {}
