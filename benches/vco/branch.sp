* tuning branch current of the oscillator at 0 and 100 C, at the control voltage found for f_target
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include temperatures.spice
.csparam cold = {rtc_cold}
.csparam hot = {rtc_hot}
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.control
* reset reads the netlist again, so the temperature is set after it
* {branch} is the tuning device's drain current, filled in by the bench as probe finds it
alterparam rtc = $&cold
reset
option temp = 0
op
let branch_cold = {branch}
print branch_cold
alterparam rtc = $&hot
reset
option temp = 100
op
let branch_hot = {branch}
print branch_hot
.endc
.end
