* xhigh_po segment arrays: resistance of each group end to end, 0.2 V across it, taps open

vdd vdd 0 {vdd}
vss vss 0 0

xb a0 a1 a3 a8 b0 b8 vss res_rb
va0 a0 0 0
va8 a8 0 0
vb0 b0 0 0
vb8 b8 0 0

xw wa0 wa4 wb0 wb4 vss res_w069
vwa0 wa0 0 0
vwa4 wa4 0 0
vwb0 wb0 0 0
vwb4 wb4 0 0

xt tf0 tf11 ta0 ta10 tb0 tb19 tc0 tc38 vss res_trim
vtf0 tf0 0 0
vtf11 tf11 0 0
vta0 ta0 0 0
vta10 ta10 0 0
vtb0 tb0 0 0
vtb19 tb19 0 0
vtc0 tc0 0 0
vtc38 tc38 0 0

.control
foreach group a b
  alter v{$group}0 dc = 0.2
  op
  let ohms = 0.2 / abs(i(v{$group}0))
  echo "resarray res_rb $group $&ohms"
  alter v{$group}0 dc = 0
end

foreach group a b
  alter vw{$group}0 dc = 0.2
  op
  let ohms = 0.2 / abs(i(vw{$group}0))
  echo "resarray res_w069 $group $&ohms"
  alter vw{$group}0 dc = 0
end

foreach group f a b c
  alter vt{$group}0 dc = 0.2
  op
  let ohms = 0.2 / abs(i(vt{$group}0))
  echo "resarray res_trim $group $&ohms"
  alter vt{$group}0 dc = 0
end
.endc
.end
