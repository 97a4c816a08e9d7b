* tuning curve of the oscillator at one corner and trim code, each point in a window set by its expected period
.include header.spice
.include step.spice
.include netlist.spice
.include runs.spice
.param vctrl = {vctrl_min}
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
* eight digits of time repeat at the shortest steps
set numdgt=15
* runs.spice gives each run its control, resistor factor (1 without the step), window and largest step
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $k <= count
    let v = vctrl$k
    let factor = rtc$k
    let stop = stop$k
    let tmax = tmax$k
    let after = after$k
    let tstep = tmax / 5
    alterparam vctrl = $&v
    alterparam rtc = $&factor
    alterparam after = $&after
    reset
    tran $&tstep $&stop 0 $&tmax
    wrdata run_$k v(out) i(vdd) v(xdut.n5) v(xdut.sp) v(xdut.nb)
  end
end
.endc
.end
