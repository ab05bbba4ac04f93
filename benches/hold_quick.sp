* Hold settling of vctrl to vmid before each band count
.param tref = 6.6667n
.param settle = 128
.param gap = 16
.param count = 256

vsup vdd 0 {vdd}

* Quiet reference
* An unloaded twin of the bias block gives the vmid that a long hold would reach.
xbref vdd ricp riv0 riv1 rip0 rip1 rit0 rit1 rib0 rib1 rib2 rib3 vmidref vdd 0 bias
vr1 ricp 0 0
vr2 riv0 0 0
vr3 riv1 0 0
vr4 rip0 0 0
vr5 rip1 0 0
vr6 rit0 0 0
vr7 rit1 0 0
vr8 rib0 0 0
vr9 rib1 0 0
vr10 rib2 0 0
vr11 rib3 0 0
xwr vmidref 0 cparasitic c=30f

* Hold the pump inputs
* The PFD is idle, so up and dn are low, and hold is high from the start.
vlo lo 0 0
xup up vdd vdd 0 sg13g2_inv_1
xupb upb lo vdd 0 sg13g2_inv_1
xdn dn vdd vdd 0 sg13g2_inv_1
xdnb dnb lo vdd 0 sg13g2_inv_1
xhold hold lo vdd 0 sg13g2_inv_1

* Step the band between windows
* The bank edges reach vtune only through the varactors. A 20 fF cap_cmim from an inverter
* stands in for that coupling, and its size is an estimate. The band steps as each of the five
* windows closes.
.param tw0 = {settle*tref}
.param tw1 = {tw0 + (count + gap)*tref}
.param tw2 = {tw1 + (count + gap)*tref}
.param tw3 = {tw2 + (count + gap)*tref}
.param tw4 = {tw3 + (count + gap)*tref}
.param tstop = {tw4 + 8*tref}
.csparam tstop = {tstop}
.csparam settle = {settle}
.csparam gap = {gap}
.csparam count = {count}
.csparam tref = {tref}
vband bsrc 0 pwl(0 0 {tw1-gap*tref} 0 {tw1-gap*tref+40p} {vdd} {tw2-gap*tref} {vdd} {tw2-gap*tref+40p} 0
+ {tw3-gap*tref} 0 {tw3-gap*tref+40p} {vdd} {tw4-gap*tref} {vdd} {tw4-gap*tref+40p} 0)
xband bnd bsrc vdd 0 sg13g2_inv_1

* Start from the low rail
xblo vdd icplo lv0 lv1 lp0 lp1 lt0 lt1 lb0 lb1 lb2 lb3 vmidlo vdd 0 bias
vilo icplo ibiaslo 0
vl1 lv0 0 0
vl2 lv1 0 0
vl3 lp0 0 0
vl4 lp1 0 0
vl5 lt0 0 0
vl6 lt1 0 0
vl7 lb0 0 0
vl8 lb1 0 0
vl9 lb2 0 0
vl10 lb3 0 0
xcplo up upb dn dnb cplo hold vmidlo ibiaslo vdd 0 charge_pump
xlflo cplo vclo 0 loop_filter
xvarlo vclo 0 cap_cmim w=24.5u l=24.5u ; 0.9 pF, vtune load of the vco bench at 0.30 V
xkicklo bnd vclo cap_cmim w=3.6u l=3.6u ; 20 fF
xwlo1 cplo 0 cparasitic c=20f
xwlo2 vclo 0 cparasitic c=20f
xwlo3 vmidlo 0 cparasitic c=30f
xwlo4 icplo 0 cparasitic c=30f

* Start from the high rail
xbhi vdd icphi hv0 hv1 hp0 hp1 ht0 ht1 hb0 hb1 hb2 hb3 vmidhi vdd 0 bias
vihi icphi ibiashi 0
vh1 hv0 0 0
vh2 hv1 0 0
vh3 hp0 0 0
vh4 hp1 0 0
vh5 ht0 0 0
vh6 ht1 0 0
vh7 hb0 0 0
vh8 hb1 0 0
vh9 hb2 0 0
vh10 hb3 0 0
xcphi up upb dn dnb cphi hold vmidhi ibiashi vdd 0 charge_pump
xlfhi cphi vchi 0 loop_filter
xvarhi vchi 0 cap_cmim w=24.5u l=24.5u ; 0.9 pF, vtune load of the vco bench at 0.30 V
xkickhi bnd vchi cap_cmim w=3.6u l=3.6u ; 20 fF
xwhi1 cphi 0 cparasitic c=20f
xwhi2 vchi 0 cparasitic c=20f
xwhi3 vmidhi 0 cparasitic c=30f
xwhi4 icphi 0 cparasitic c=30f

* Put every filter node on a rail
.ic v(cplo)=0.30 v(xlflo.nz)=0.30 v(vclo)=0.30
.ic v(cphi)=0.80 v(xlfhi.nz)=0.80 v(vchi)=0.80

.control
set num_threads=1
echo "hold_quick: hold from both rails, first window after $&settle cycles"
echo "hold_settle_cycles = $&settle"
echo "hold_windows = 5"
echo "hold_gap_cycles = $&gap"
echo "hold_count_cycles = $&count"
let tref_ns = tref*1e9
echo "hold_tref_ns = $&tref_ns"
tran 1n $&tstop 0 5n
let last = time[length(time) - 1]
if last < 0.999*tstop
  echo "hold_quick: ERROR, transient stopped early"
  quit 1
end

* Check the pump reference current
meas tran ibias_lo_a find i(vilo) at=100n
meas tran ibias_hi_a find i(vihi) at=100n
meas tran vmid_ref_v find v(vmidref) at=100n
let a = ibias_lo_a*1e6
echo "ibias_lo_ua = $&a"
let a = ibias_hi_a*1e6
echo "ibias_hi_ua = $&a"
if ibias_lo_a < 30e-6
  echo "hold_quick: ERROR, the low-rail bias block did not start"
  quit 1
end
if ibias_hi_a < 30e-6
  echo "hold_quick: ERROR, the high-rail bias block did not start"
  quit 1
end

* Write the traces for the window measurement
echo "hold_quick: writing hold_wave.txt"
wrdata hold_wave.txt v(vclo) v(vchi) v(vmidref) v(vmidlo) v(vmidhi)
echo "hold_quick: done"
.endc
.end
