* a bare list of capacitors
Cw0 n1 vss 2f
Cw1 n2 vss 3f
