* switch: own extraction of a made-up switch
.subckt switch a b en vss
X0 a en b vss sg13_lv_nmos w=1u l=0.13u
C0 a b 2.0561f
C1 b a 0.5f
C2 a en 0.109f
C3 en vss 0.4965f
C4 b vss 0.15932f
.ends
