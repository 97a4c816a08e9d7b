* frequency of the oscillator at one control voltage and trim code, at up to five temperatures
.include header.spice
.include netlist.spice
.include point.spice
.include runs.spice
.param rtc = 1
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
* reset reads the netlist again, so the temperature is set after it
foreach k 1 2 3 4 5
  if $k <= count
    let now = t$k
    let factor = r$k
    let stop = stop$k
    let tmax = tmax$k
    let after = after$k
    let tstep = tmax / 5
    alterparam rtc = $&factor
    alterparam after = $&after
    reset
    option temp = $&now
    tran $&tstep $&stop 0 $&tmax
    wrdata run_$k v(out)
  end
end
.endc
.end
