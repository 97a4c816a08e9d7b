* current mirror: output current against the drawn ratio
.param iin=20n vout=0.5

vdd vdd 0 {vdd}
vss vss 0 0

in12 vdd n12in {iin}
xn12 n12in n12out vss mirror_n12
vn12 n12out 0 {vout}

in16 vdd n16in {iin}
xn16 n16in n16out vss mirror_n16
vn16 n16out 0 {vout}

in20 vdd n20in {iin}
xn20 n20in n20out vss mirror_n20
vn20 n20out 0 {vout}

* cascoded: the bias leg carries one unit's current
inc12 vdd nc12in {iin}
inc12b vdd nc12bias {iin}
xnc12 nc12in nc12out nc12bias vss mirror_nc12
vnc12 nc12out 0 {vout}

ipc12 pc12in 0 {iin}
ipc12b pc12bias 0 {iin}
xpc12 pc12in pc12out pc12bias vdd mirror_pc12
vpc12 pc12out 0 {vout}

.control
foreach current 20e-9 50e-9 100e-9 200e-9 500e-9
  alterparam iin = $current
  foreach volts 0.5 1.0 1.5 2.0 2.5
    alterparam vout = $volts
    reset
    op
    let n12 = i(vn12)
    let n16 = i(vn16)
    let n20 = i(vn20)
    let nc12 = i(vnc12)
    let pc12 = i(vpc12)
    echo "mirror mirror_n12 $current $volts $&n12"
    echo "mirror mirror_n16 $current $volts $&n16"
    echo "mirror mirror_n20 $current $volts $&n20"
    echo "mirror mirror_nc12 $current $volts $&nc12"
    echo "mirror mirror_pc12 $current $volts $&pc12"
  end
end
.endc
.end
