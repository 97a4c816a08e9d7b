.subckt pair n1 n2 vss
Cw0 n1 vss 2f
Cw1 n2 vss 3f
.ends pair
Cw2 n1 vss 1f
