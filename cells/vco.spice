* written by python3 -m enalp.vco from cells/vco_sizes.toml; edit the table, not this file
.subckt vco_tune sp vctrl ts vss
x0 sp vctrl ts vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends vco_tune

.subckt vco_tune_res t0 t6 vss
xt0 t0 t_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xt1 t_1 t_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xt2 t_2 t_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xt3 t_3 t_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xt4 t_4 t_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xt5 t_5 t6 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends vco_tune_res

.subckt vco_tune_chain tr vdd vss
x0_0 n0_0 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_1 n0_1 vdd n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_2 n0_2 vdd n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_3 n0_3 vdd n0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_4 n0_4 vdd n0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_5 n0_5 vdd n0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_6 n0_6 vdd n0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_7 n0_7 vdd n0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_8 n0_8 vdd n0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_9 n0_9 vdd n0_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_10 n0_10 vdd n0_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_11 n0_11 vdd n0_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_12 n0_12 vdd n0_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_13 n0_13 vdd n0_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_14 n0_14 vdd n0_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_15 n0_15 vdd n0_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_16 n0_16 vdd n0_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_17 tr vdd n0_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_tune_chain

.subckt vco_core_pair ng pg rb vss
x0 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x1 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x2 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x3 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x4 ng ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x5 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x6 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x7 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
x8 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
.ends vco_core_pair

.subckt vco_core_mirror pg ng pc sx vdd
x0 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x1 ng pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x2 pc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
x3 sx pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
.ends vco_core_mirror

.subckt vco_core_rb r0 r18 r22 r24 r25 vss
xr0 r0 r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr1 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr2 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr3 r_3 r_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr4 r_4 r_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr5 r_5 r_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr6 r_6 r_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr7 r_7 r_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr8 r_8 r_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr9 r_9 r_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr10 r_10 r_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr11 r_11 r_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr12 r_12 r_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr13 r_13 r_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr14 r_14 r_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr15 r_15 r_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr16 r_16 r_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr17 r_17 r18 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr18 r18 r_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr19 r_19 r_20 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr20 r_20 r_21 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr21 r_21 r22 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr22 r22 r_23 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr23 r_23 r24 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xr24 r24 r25 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends vco_core_rb

.subckt vco_core_trim r18 r22 r24 trim2 trim1 trim0 vss
x0 r18 trim2 r22 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
x1 r22 trim1 r24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
x2 r24 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends vco_core_trim

.subckt vco_startup_inject ng sx vdd
x0 ng sx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends vco_startup_inject

.subckt vco_startup_cap sx vss
xc0 sx vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends vco_startup_cap

.subckt vco_ptat_copy pc sp vss
x0_0 n0_0 pc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_1 pc pc n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_0 n1_0 pc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_1 n1_1 pc n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_2 n1_2 pc n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x1_3 sp pc n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_ptat_copy

.subckt vco_sum_mirror sp nb vdd
x0_0 n0_0 sp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x0_1 sp sp n0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x1_0 n1_0 sp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
x1_1 nb sp n1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
.ends vco_sum_mirror

.subckt vco_bias_diode nb vss
x0_0 n0_0 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
x0_1 nb nb n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_bias_diode

.subckt vco_stage in out pbias nbias vdd vss
xps a pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
xpi out in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xni out in b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
xns b nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends vco_stage

.subckt vco_ring_caps n1 n2 n3 n4 n5 vss
xc0 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 n2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 n3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 n4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 n5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends vco_ring_caps

.subckt vco_inverter_first in out vdd vss
xpi out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xni out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_inverter_first

.subckt vco_inverter_second in out vdd vss
xpi out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xni out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
.ends vco_inverter_second

.subckt vco_inverter_out in out vdd vss
xpi out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xni out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends vco_inverter_out
.subckt vco vdd vss vctrl trim0 trim1 trim2 out
xtune0 sp vctrl ts vss vco_tune
xtune_res0 ts tr vss vco_tune_res
xtune_chain0 tr vdd vss vco_tune_chain
xcore_pair0 ng pg rb vss vco_core_pair
xcore_mirror0 pg ng pc sx vdd vco_core_mirror
xcore_rb0 rb r18 r22 r24 vss vss vco_core_rb
xcore_trim0 r18 r22 r24 trim2 trim1 trim0 vss vco_core_trim
xstartup_inject0 ng sx vdd vco_startup_inject
xstartup_cap0 sx vss vco_startup_cap
xptat_copy0 pc sp vss vco_ptat_copy
xsum_mirror0 sp nb vdd vco_sum_mirror
xbias_diode0 nb vss vco_bias_diode
xstage0 n5 n1 sp nb vdd vss vco_stage
xstage1 n1 n2 sp nb vdd vss vco_stage
xstage2 n2 n3 sp nb vdd vss vco_stage
xstage3 n3 n4 sp nb vdd vss vco_stage
xstage4 n4 n5 sp nb vdd vss vco_stage
xstage5 n5 o6 sp nb vdd vss vco_stage
xring_caps0 n1 n2 n3 n4 n5 vss vco_ring_caps
xinverter_first0 o6 o7 vdd vss vco_inverter_first
xinverter_second0 o7 o8 vdd vss vco_inverter_second
xinverter_out0 o8 out vdd vss vco_inverter_out
.ends vco
