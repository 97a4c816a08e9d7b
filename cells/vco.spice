* written by python3 -m enalp.vco.schematic from cells/vco_sizes.toml; edit the table, not this file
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

.subckt vco_core_tri rb vdd rt vss
x0_0 n0_0 vdd rt vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
x0_1 rb vdd n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends vco_core_tri

.subckt vco_core_rb f0 f11 a0 a10 b0 b19 c0 c38 vss
xf0 f0 f_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf1 f_1 f_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf2 f_2 f_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf3 f_3 f_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf4 f_4 f_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf5 f_5 f_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf6 f_6 f_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf7 f_7 f_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf8 f_8 f_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf9 f_9 f_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xf10 f_10 f11 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa0 a0 a_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa1 a_1 a_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa2 a_2 a_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa3 a_3 a_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa4 a_4 a_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa5 a_5 a_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa6 a_6 a_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa7 a_7 a_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa8 a_8 a_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xa9 a_9 a10 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb0 b0 b_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb1 b_1 b_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb2 b_2 b_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb3 b_3 b_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb4 b_4 b_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb5 b_5 b_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb6 b_6 b_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb7 b_7 b_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb8 b_8 b_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb9 b_9 b_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb10 b_10 b_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb11 b_11 b_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb12 b_12 b_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb13 b_13 b_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb14 b_14 b_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb15 b_15 b_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb16 b_16 b_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb17 b_17 b_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xb18 b_18 b19 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc0 c0 c_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc1 c_1 c_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc2 c_2 c_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc3 c_3 c_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc4 c_4 c_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc5 c_5 c_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc6 c_6 c_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc7 c_7 c_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc8 c_8 c_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc9 c_9 c_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc10 c_10 c_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc11 c_11 c_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc12 c_12 c_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc13 c_13 c_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc14 c_14 c_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc15 c_15 c_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc16 c_16 c_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc17 c_17 c_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc18 c_18 c_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc19 c_19 c_20 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc20 c_20 c_21 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc21 c_21 c_22 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc22 c_22 c_23 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc23 c_23 c_24 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc24 c_24 c_25 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc25 c_25 c_26 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc26 c_26 c_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc27 c_27 c_28 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc28 c_28 c_29 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc29 c_29 c_30 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc30 c_30 c_31 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc31 c_31 c_32 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc32 c_32 c_33 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc33 c_33 c_34 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc34 c_34 c_35 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc35 c_35 c_36 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc36 c_36 c_37 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
xc37 c_37 c38 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
.ends vco_core_rb

.subckt vco_core_trim s4 s2 s1 trim2 trim1 trim0 vss
x0 s4 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
x1 s2 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
x2 s1 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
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
x1_1 sp pc n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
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

.subckt vco_ring_caps n vss
xc0 n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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
xcore_tri0 rb vdd rt vss vco_core_tri
xcore_rb0 rt vss rt s4 rt s2 rt s1 vss vco_core_rb
xcore_trim0 s4 s2 s1 trim2 trim1 trim0 vss vco_core_trim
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
xring_caps0 n1 vss vco_ring_caps
xring_caps1 n2 vss vco_ring_caps
xring_caps2 n3 vss vco_ring_caps
xring_caps3 n4 vss vco_ring_caps
xring_caps4 n5 vss vco_ring_caps
xinverter_first0 o6 o7 vdd vss vco_inverter_first
xinverter_second0 o7 o8 vdd vss vco_inverter_second
xinverter_out0 o8 out vdd vss vco_inverter_out
.ends vco
