* tg_n36p72: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n36p72 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
XMP a enb b vdd sg13_lv_pmos w=72u l=0.13u ng=6 m=1
.ends
