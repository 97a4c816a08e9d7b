power out of range in a b source
v1 a 0 1e200
b1 b 0 v=v(a)^2
r1 b 0 1k
.tran 1n 2n uic
.print tran v(b)
.end
