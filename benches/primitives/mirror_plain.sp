* plain pmos mirrors: output current against the drawn ratio
.param iin=20n vout=0.5

vdd vdd 0 {vdd}
vss vss 0 0

ip12 p12in 0 {iin}
xp12 p12in p12out vdd mirror_p12
vp12 p12out 0 {vout}

ip16 p16in 0 {iin}
xp16 p16in p16out vdd mirror_p16
vp16 p16out 0 {vout}

ip20 p20in 0 {iin}
xp20 p20in p20out vdd mirror_p20
vp20 p20out 0 {vout}

.control
foreach current 20e-9 50e-9 100e-9 200e-9 500e-9
  alterparam iin = $current
  foreach volts 0.5 1.0 1.5 2.0 2.5
    alterparam vout = $volts
    reset
    op
    let p12 = i(vp12)
    let p16 = i(vp16)
    let p20 = i(vp20)
    echo "mirror mirror_p12 $current $volts $&p12"
    echo "mirror mirror_p16 $current $volts $&p16"
    echo "mirror mirror_p20 $current $volts $&p20"
  end
end
.endc
.end
