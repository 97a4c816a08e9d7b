* supply current of the oscillator at one control voltage, one run of the secant search
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include runs.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd} v(xdut.n5)=0
* each run ends at the crossing that completes its count
* the output edges move the mean supply current by 1.6 % at reltol 3e-4
.options reltol=1e-4 autostop
.meas tran measured when v(out)={vdd/2} rise={rises} td={after}
.control
set numdgt=15
let tstep = tmax1 / 5
tran $&tstep $&stop1 0 $&tmax1
wrdata run_1 v(out) i(vdd)
.endc
.end
