* resistor: sign-off extraction of the same made-up resistor, inner nets named apart
.subckt resistor p n b
X0 p__label0xt0 net_0_0 b__label2xt0 rppd w=0.5u l=2u
X1 net_0_0 n__label1xt0 b__label2xt0 rppd w=0.5u l=2u
Cw0 p__label0xt0 b__label2xt0 0.12f
Cw1 net_0_0 b__label2xt0 1.0f
Cw2 net_1_32_0 b 0.5f
Cw3 net_0_0 net_1_32_0 0.02f
Cw4 n__label1xt0 net_0_0 0.03f
.ends resistor
