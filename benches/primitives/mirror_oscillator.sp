* the oscillator's mirrors that miss mirror_ratio: output current against the drawn ratio
.param iin=20n vout=0.5

vdd vdd 0 {vdd}
vss vss 0 0

iptat vdd ptatin {iin}
xptat ptatin ptatout vss mirror_ptat
vptat ptatout 0 {vout}

* the output's sources on vss in place of rb
ipair vdd pairin {iin}
xpair pairin pairout vss vss mirror_pair_src
vpair pairout 0 {vout}

ips2 ps2in 0 {iin}
xps2 ps2in ps2out vdd mirror_ps2
vps2 ps2out 0 {vout}

* every copy of mirror_core is one unit like its diode, so the post script reads ng and pc against one ratio
icore corein 0 {iin}
xcore corein coreng corepc coresx vdd mirror_core
vcoreng coreng 0 {vout}
vcorepc corepc 0 {vout}
vcoresx coresx 0 {vout}

.control
foreach current 20e-9 50e-9 100e-9 200e-9 500e-9
  alterparam iin = $current
  foreach volts 0.5 1.0 1.5 2.0 2.5
    alterparam vout = $volts
    reset
    op
    let ptat = i(vptat)
    let pair = i(vpair)
    let ps2 = i(vps2)
    let coreng = i(vcoreng)
    let corepc = i(vcorepc)
    echo "mirror mirror_ptat $current $volts $&ptat"
    echo "mirror mirror_pair_src $current $volts $&pair"
    echo "mirror mirror_ps2 $current $volts $&ps2"
    echo "mirror mirror_core $current $volts $&coreng"
    echo "mirror mirror_core $current $volts $&corepc"
  end
end
.endc
.end
