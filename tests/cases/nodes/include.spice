.subckt pair n1 n2 vss
.include wiring.spice
Cw0 n1 vss 2f
.ends pair
