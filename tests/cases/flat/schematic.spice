* a three-stage ring on a bias pair, for the map from schematic to extracted devices
.subckt vco_bias sp nb vdd vss
x0 sp sp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_bias
.subckt vco_stage in out pbias nbias vdd vss
xps a pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
xpi out in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xni out in b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
xns b nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_stage
.subckt vco vdd vss out
xbias0 sp nb vdd vss vco_bias
xstage0 out n1 sp nb vdd vss vco_stage
xstage1 n1 n2 sp nb vdd vss vco_stage
xstage2 n2 out sp nb vdd vss vco_stage
.ends vco
