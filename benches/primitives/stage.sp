* starved inverter stage: rising and falling delay with equal starving currents
.param iref=300n iref16=200n iref20=400n cload=50f

vdd vdd 0 {vdd}
vss vss 0 0

* bias: each starving device gets the current of one finger of its mirrors' diodes
iref vdd nbias {iref}
xbn nbias pbias vss mirror_n12
xbp pbias spare vdd mirror_p12
vspare spare 0 {vdd / 2}
iref16 vdd nbias16 {iref16}
xbn16 nbias16 pbias16 vss mirror_n16
xbp16 pbias16 spare16 vdd mirror_p16
vspare16 spare16 0 {vdd / 2}
iref20 vdd nbias20 {iref20}
xbn20 nbias20 pbias20 vss mirror_n20
xbp20 pbias20 spare20 vdd mirror_p20
vspare20 spare20 0 {vdd / 2}

vin drive 0 pulse(0 {vdd} 2u 1u 1u 14u 30u)

xr1 drive r1 pbias nbias vdd vss stage_ring
xr2 r1 r2 pbias nbias vdd vss stage_ring
xr3 r2 r3 pbias nbias vdd vss stage_ring
cr1 r1 0 {cload}
cr2 r2 0 {cload}
cr3 r3 0 {cload}

xl1 drive l1 pbias16 nbias16 vdd vss stage_l16
xl2 l1 l2 pbias16 nbias16 vdd vss stage_l16
xl3 l2 l3 pbias16 nbias16 vdd vss stage_l16
cl1 l1 0 {cload}
cl2 l2 0 {cload}
cl3 l3 0 {cload}

xv1 drive v1 pbias20 nbias20 vdd vss stage_vco
xv2 v1 v2 pbias20 nbias20 vdd vss stage_vco
xv3 v2 v3 pbias20 nbias20 vdd vss stage_vco
cv1 v1 0 {cload}
cv2 v2 0 {cload}
cv3 v3 0 {cload}

.tran 10n 62u
.meas tran ring_rise trig v(r1) val={vdd / 2} fall=2 targ v(r2) val={vdd / 2} rise=2
.meas tran ring_fall trig v(r1) val={vdd / 2} rise=2 targ v(r2) val={vdd / 2} fall=2
.meas tran l16_rise trig v(l1) val={vdd / 2} fall=2 targ v(l2) val={vdd / 2} rise=2
.meas tran l16_fall trig v(l1) val={vdd / 2} rise=2 targ v(l2) val={vdd / 2} fall=2
.meas tran vco_rise trig v(v1) val={vdd / 2} fall=2 targ v(v2) val={vdd / 2} rise=2
.meas tran vco_fall trig v(v1) val={vdd / 2} rise=2 targ v(v2) val={vdd / 2} fall=2
.end
