* garbled: a capacitor with a value that is no number
.subckt garbled a b
C0 a b two_femto
.ends
