* coupling of the pin lines, with known values
.subckt core inp inn xp xn g0 g1 g2 g3 vss
C1 g0 xp 2.0f
C2 xn g0 1.0f
C3 g1 xp 1.00f
C4 g1 xn 1.05f
C5 g2 xp 0.5f
C6 g2 xn 0.5f
C7 g3 xp 0.2f
C8 g3 xn 0.2f
C9 g3 xp 0.1f
C10 xp xn 4f
.ends
