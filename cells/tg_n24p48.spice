* tg_n24p48: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n24p48 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XMP a enb b vdd sg13_lv_pmos w=48u l=0.13u ng=4 m=1
.ends
