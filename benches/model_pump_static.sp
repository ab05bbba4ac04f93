* ostiq model bench, charge pump states
.include ${header}
.include ${netlist}
.include ${kit}
.csparam vddc = {vdd}

vsup vdd 0 {vdd}

* feed the pump from the bias block
* The outputs that serve other blocks run into NMOS diodes.
xbias vdd icp o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vmid vdd 0 bias
xd1 o1 o1 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xd2 o2 o2 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xd3 o3 o3 0 0 sg13_lv_nmos w=5u l=1u ; 50 uA port
xd4 o4 o4 0 0 sg13_lv_nmos w=5u l=1u
xd5 o5 o5 0 0 sg13_lv_nmos w=5u l=1u
xd6 o6 o6 0 0 sg13_lv_nmos w=5u l=1u
xd7 o7 o7 0 0 sg13_lv_nmos w=5u l=1u
xd8 o8 o8 0 0 sg13_lv_nmos w=5u l=1u
xd9 o9 o9 0 0 sg13_lv_nmos w=5u l=1u
xd10 o10 o10 0 0 sg13_lv_nmos w=5u l=1u

* pump inputs from sources, output held at the lock voltage
xcp up upb dn dnb out holdin vmid icp vdd 0 charge_pump
vhd holdin 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vsense out hold 0
vout hold 0 ${vlock}
xw1 icp 0 cparasitic c=30f
xw2 vmid 0 cparasitic c=30f
xw3 out 0 cparasitic c=20f

.control
set num_threads=1
* idle, offset sink alone
op
let a = i(vsense)
echo "idle_a = $&a"
let a = v(vmid)
echo "vmid_v = $&a"
destroy all

* up on
alter vup dc = $&vddc
alter vupb dc = 0
op
let a = i(vsense)
echo "up_a = $&a"
destroy all

* both on
alter vdn dc = $&vddc
alter vdnb dc = 0
op
let a = i(vsense)
echo "both_a = $&a"
destroy all

* down on
alter vup dc = 0
alter vupb dc = $&vddc
op
let a = i(vsense)
echo "down_a = $&a"
destroy all

* hold, output moved by 50 mV for the tie to vmid
alter vdn dc = 0
alter vdnb dc = $&vddc
alter vhd dc = $&vddc
op
let a = i(vsense)
echo "hold_a = $&a"
destroy all
alter vout dc = ${vlock_high}
op
let a = i(vsense)
echo "hold_high_a = $&a"
.endc
.end
