* current noise of the bias network and of one starved stage, with every ring node held at its switching point
.include header.spice
.include step.spice
* the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which .noise shows as nan, so in this deck only
* netlist_noise.spice holds each fully-on transistor as a resistor of its on-resistance at the operating point
.include netlist_noise.spice
.include point.spice
vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 dc {vctrl} ac 1
vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 trim2 0 {vdd * floor(trim / 4)}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {cload}

* a node held: open at the operating point, shorted above 1 Hz, its current on sense at 1 V/A
.subckt hold node sense
vsense node held 0
chold held 0 1
hsense sense 0 vsense 1
.ends hold
.include holds.spice

.control
set wr_vecnames
set wr_singlescale
noise v(sense_summing) vctl dec 10 1 10meg 1
setplot previous
wrdata noise_summing all
noise v(sense_bias) vctl dec 10 1 10meg 1
setplot previous
wrdata noise_bias all
noise v(sense_stage) vctl dec 10 1 10meg 1
setplot previous
wrdata noise_stage all
.endc
.end
