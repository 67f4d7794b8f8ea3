* caparray_cih: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_cih top0 top1 top2 bot vss
XC0_0 top0 bot cap_cmim w=8.11u l=8.11u
XC0_1 top0 bot cap_cmim w=8.11u l=8.11u
XC0_2 top0 bot cap_cmim w=8.11u l=8.11u
XC0_3 top0 bot cap_cmim w=8.11u l=8.11u
XC0_4 top0 bot cap_cmim w=8.11u l=8.11u
XC1_0 top1 bot cap_cmim w=8.11u l=8.11u
XC1_1 top1 bot cap_cmim w=8.11u l=8.11u
XC1_2 top1 bot cap_cmim w=8.11u l=8.11u
XC1_3 top1 bot cap_cmim w=8.11u l=8.11u
XC1_4 top1 bot cap_cmim w=8.11u l=8.11u
XC2_0 top2 bot cap_cmim w=8.11u l=8.11u
XC2_1 top2 bot cap_cmim w=8.11u l=8.11u
XC2_2 top2 bot cap_cmim w=8.11u l=8.11u
XC2_3 top2 bot cap_cmim w=8.11u l=8.11u
XC2_4 top2 bot cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=20
.ends
