* a reduced block with the cells that the mc bench probes
.subckt vco_tune sp vctrl ts vss
x0 sp vctrl ts vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends vco_tune

.subckt vco_core_mirror pg ng pc sx vdd
x0 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x1 ng pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x2 pc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x3 sx pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
.ends vco_core_mirror

.subckt vco_ptat_copy pc sp vss
x0_0 n0_0 pc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_1 pc pc n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_0 n1_0 pc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_1 sp pc n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_ptat_copy

.subckt vco_sum_mirror sp nb vdd
x0_0 n0_0 sp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x0_1 sp sp n0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x1_0 n1_0 sp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x1_1 nb sp n1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
.ends vco_sum_mirror

.subckt vco_stage in out pbias nbias vdd vss
xps a pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
xpi out in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xni out in b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
xns b nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_stage

.subckt vco_inverter_first in out vdd vss
xpi out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xni out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_inverter_first

.subckt vco vdd vss vctrl trim0 trim1 trim2 out
xtune0 sp vctrl ts vss vco_tune
xcore_mirror0 pg ng pc sx vdd vco_core_mirror
xptat_copy0 pc sp vss vco_ptat_copy
xsum_mirror0 sp nb vdd vco_sum_mirror
xstage0 n5 n1 sp nb vdd vss vco_stage
xstage1 n1 n2 sp nb vdd vss vco_stage
xinverter_first0 n5 out vdd vss vco_inverter_first
.ends vco
