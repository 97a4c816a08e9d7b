* oscillator at the design point at 3.0, 3.3 and 3.6 V, at the corner's process, passives and temperature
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
.options reltol=3e-4 autostop
.meas tran measured when v(out)={vdd/2} rise={rises} td={after}
.control
set numdgt=15
* the trim levels and the .ic follow vdd through the reset
foreach k 1 2 3
  if $k <= count
    let level = level$k
    let stop = stop$k
    let tmax = tmax$k
    let after = after$k
    let tstep = tmax / 5
    alterparam vdd = $&level
    alterparam after = $&after
    reset
    tran $&tstep $&stop 0 $&tmax
    wrdata run_$k v(out)
  end
end
.endc
.end
