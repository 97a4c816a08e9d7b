* MIM unit arrays: capacitance of each group at 1 MHz, the other groups at ac ground
vdd vdd 0 {vdd}
vss vss 0 0

xm a b vss cap_match
va a 0 dc 0 ac 0
vb b 0 dc 0 ac 0

xr n1 n2 n3 n4 n5 vss cap_ring
vn1 n1 0 dc 0 ac 0
vn2 n2 0 dc 0 ac 0
vn3 n3 0 dc 0 ac 0
vn4 n4 0 dc 0 ac 0
vn5 n5 0 dc 0 ac 0

xv v1 v2 v3 v4 v5 vss cap_vco
vv1 v1 0 dc 0 ac 0
vv2 v2 0 dc 0 ac 0
vv3 v3 0 dc 0 ac 0
vv4 v4 0 dc 0 ac 0
vv5 v5 0 dc 0 ac 0

.control
let omega = 2 * pi * 1e6

foreach group a b
  alter @v{$group}[acmag] = 1
  ac lin 1 1e6 1e6
  let farads = abs(imag(i(v{$group}))) / omega
  echo "caparray cap_match $group $&farads"
  alter @v{$group}[acmag] = 0
end

foreach group n1 n2 n3 n4 n5
  alter @v{$group}[acmag] = 1
  ac lin 1 1e6 1e6
  let farads = abs(imag(i(v{$group}))) / omega
  echo "caparray cap_ring $group $&farads"
  alter @v{$group}[acmag] = 0
end

foreach group 1 2 3 4 5
  alter @vv{$group}[acmag] = 1
  ac lin 1 1e6 1e6
  let farads = abs(imag(i(vv{$group}))) / omega
  echo "caparray cap_vco n$group $&farads"
  alter @vv{$group}[acmag] = 0
end
.endc
.end
