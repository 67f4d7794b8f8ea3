* apart: sign-off extraction whose a-b coupling is far from the own one
.subckt apart a b
Cw0 a__label0xt0 b__label1xt0 71.4f
.ends apart
