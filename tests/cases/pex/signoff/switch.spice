* switch: sign-off extraction of the same made-up switch, in pieces
.subckt switch a b en vss
X0 a__label0xt0 en__label2xt0 b__label1xt0 vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
Rw0 a a__label0xt0 12.5
Cw0 a__label0xt0 b__label1xt0 1.5e-15
Cw1 a__label0xn1 b__label1xt0 1.0561e-15
Cw2 a__label0xt0 en__label2xt0
+ 1.09e-16
Cw3 en__label2xt0 vss 4.965e-16
Cw4 b__label1xt0 vss 0.15932f
Cw5 a__label0xt0 a__label0xn1 3e-16
.ends switch
