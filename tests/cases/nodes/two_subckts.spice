.subckt first n1 vss
Cw0 n1 vss 2f
.ends first
.subckt second n1 vss
Cw0 n1 vss 3f
.ends second
