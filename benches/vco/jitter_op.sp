* operating point of the oscillator at the design point: the bias of every transistor, for the .noise deck
.include header.spice
.include step.spice
.include netlist.spice
.include point.spice
.include probes.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vctrl}
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}
.control
* probes.spice saves only the device parameters, so print all gives exactly those
op
print all
.endc
.end
