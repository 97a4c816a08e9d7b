* the divider without its supply current saved
vdd vdd 0 pwl(0 0 1u 3.3)
r1 vdd out 1k
r2 out 0 1k
.tran 10n 1u
.save v(out)
.end
