* cascoded mirrors: output headroom and bias current against the ratio
.param iin=20n vout=0.5 times=1 fromtop=0

vdd vdd 0 {vdd}
vss vss 0 0

inc12 vdd nc12in {iin}
inc12b vdd nc12bias {iin * times}
xnc12 nc12in nc12out nc12bias vss mirror_nc12
vnc12 nc12out 0 {vout}

ipc12 pc12in 0 {iin}
ipc12b pc12bias 0 {iin * times}
xpc12 pc12in pc12out pc12bias vdd mirror_pc12
* fromtop = 1 holds the pmos output vout below vdd
vpc12 pc12out 0 {fromtop * vdd + (1 - 2 * fromtop) * vout}

.control
* headroom from the rail, bias at the unit current
alterparam fromtop = 1
foreach current 20e-9 100e-9 500e-9
  alterparam iin = $current
  foreach volts 1.0 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1
    alterparam vout = $volts
    reset
    op
    let nc12 = i(vnc12)
    let pc12 = i(vpc12)
    echo "headroom mirror_nc12 $current $volts $&nc12"
    echo "headroom mirror_pc12 $current $volts $&pc12"
  end
end

* bias current over the bench's points
alterparam fromtop = 0
foreach ratio 0.25 0.5 1 2 4 8
  alterparam times = $ratio
  foreach current 20e-9 50e-9 100e-9 200e-9 500e-9
    alterparam iin = $current
    foreach volts 0.5 1.0 1.5 2.0 2.5
      alterparam vout = $volts
      reset
      op
      let nc12 = i(vnc12)
      let pc12 = i(vpc12)
      echo "bias mirror_nc12 $ratio $current $volts $&nc12"
      echo "bias mirror_pc12 $ratio $current $volts $&pc12"
    end
  end
end
.endc
.end
