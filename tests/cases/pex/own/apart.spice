* apart: own extraction
.subckt apart a b
C0 a b 2.0561f
.ends
