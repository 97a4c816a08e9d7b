* period jitter: the oscillator at the design point with trnoise current sources sized from .noise
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include sources.spice
.include window.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd} v(xdut.n5)=0
.save v(out)
.control
* steps after a breakpoint can be shorter than wrdata's default 8 digits resolve
set numdgt=15
tran $&tmax $&stop 0 $&tmax
wrdata jitter v(out)
.endc
.end
