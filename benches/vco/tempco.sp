* frequency of the oscillator at one control voltage and trim code, at up to five temperatures
.include header.spice
.include netlist.spice
.include point.spice
.include temperatures.spice
.csparam count = {count}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam r1 = {r1}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.param rtc = {r1}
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
* reset reads the netlist again, so the temperature is set after it
foreach k 1 2 3 4 5
  if $k <= count
    let now = t$k
    let factor = r$k
    alterparam rtc = $&factor
    reset
    option temp = $&now
    tran 20n 70u 0 50n
    wrdata run_$k v(out)
    echo "run $k at $&now C, rtc $&factor"
  end
end
.endc
.end
