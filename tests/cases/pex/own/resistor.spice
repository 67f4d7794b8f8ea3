* resistor: own extraction of a made-up two-segment resistor, inner nets named by Magic
.subckt resistor p n b
X0 p a_0_0# b rppd w=0.5u l=2u
X1 a_0_0# n b rppd w=0.5u l=2u
C0 p b 0.12f
C1 a_0_0# b 1.0f
C2 a_264_0# b 0.5f
C3 a_0_0# a_264_0# 0.02f
C4 n a_0_0# 0.03f
.ends
