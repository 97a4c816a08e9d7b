* a ring netlist without its stage instances, with the bias leg of the ring's cascodes, for enalp.forms ring
.subckt vco_stage in out pbias nbias vdd vss
xps a pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
xpi out in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xni out in b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
xns b nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_stage

.subckt vco vdd vss
xring_leg0 ring_bias vdd vco_ring_leg
.ends vco
