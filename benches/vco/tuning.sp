* tuning curve of the oscillator, 15 points of the control range at one corner and trim code
.include header.spice
.include step.spice
.include netlist.spice
.csparam vmin = {vctrl_min}
.csparam vmax = {vctrl_max}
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
.control
* point k sits at k * 5 % of the range; the low points run longer to hold five periods
foreach k 0 4 5 6 7 8 9 10 11 12 13 14 15 16 20
  let v = vmin + $k * 0.05 * (vmax - vmin)
  alterparam vctrl = $&v
  reset
  let stop = 70e-6
  if $k < 9
    let stop = 150e-6
  end
  if $k = 0
    let stop = 400e-6
  end
  tran 20n $&stop 0 100n
  wrdata point_$k v(out) i(vdd) v(xdut.n5) v(xdut.sp) v(xdut.nb)
  echo "point $k $&v"
end

* vctrl_min again without the resistor step, to show its size
alterparam rtc = 1
alterparam vctrl = $&vmin
reset
tran 20n 400e-6 0 100n
wrdata point_raw v(out) i(vdd)
.endc
.end
