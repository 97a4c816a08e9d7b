* one femtofarad on n1 in each way of writing it
.subckt scales n1 vss
C0 n1 a 1f
C1 n1 b 0.001p
C2 n1 c 1e-6n
C3 n1 d 1e-9u
C4 n1 e 1e-12m
C5 n1 f 1e-18k
C6 n1 g 1e-21meg
C7 n1 h 1E-15
C8 n1 i 1.0e-15
C9 vss n1 .001pF
C10 n1 j 0.01e-13
.ends scales
