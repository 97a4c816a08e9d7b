* one point of the tuning curve whose first run held too few periods, run again for a set count of its periods
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include long.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd} v(xdut.n5)=0
.control
* raw = 1 runs without the resistor step, as the tuning deck's last run
if raw = 1
  alterparam rtc = 1
  reset
end
tran 20n $&stop 0 100n
wrdata long v(out) i(vdd)
.endc
.end
