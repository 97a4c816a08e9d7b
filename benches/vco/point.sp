* the oscillator at one control voltage, trim code and temperature, one run of the sizing study
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd} v(xdut.n5)=0
.tran 20n {stop} 0 {tmax}
.save v(out) i(vdd)
.end
