* power-up of the oscillator from zero with a 10 us supply ramp, then a start from the conducting operating point
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include runs.spice
.param start = 0
.param kick = 0
vdd vdd 0 pwl(0 {start * vdd} 10u {vdd})
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
ikick vss xdut.n1 pulse(0 {kick} 0 10n 10n 1u)
.nodeset v(xdut.pg)={vdd - 1.1} v(xdut.ng)=0.7
* default tolerance for a settling time to 1 %
.options reltol=1e-3
.control
set numdgt=15
* every node starts at zero, so the core must start itself
let tstep = tmax1 / 5
tran $&tstep $&stop1 0 $&tmax1 uic
wrdata ramp v(out)

* the same block from its conducting operating point, for the final frequency alone;
* the operating point holds the ring at its balance, so a current pulse into n1 starts it
alterparam start = 1
alterparam kick = 1u
reset
let tstep = tmax2 / 5
tran $&tstep $&stop2 0 $&tmax2
wrdata steady v(out) v(xdut.pg) v(xdut.sx)
.endc
.end
