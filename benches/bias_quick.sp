* bias generator quick bench

* feed the bias from its own supply so its current can be read
vdd_b vdd 0 {vdd}
vdd_l vdd_l 0 {vdd}

* step en with real edges (on at 0.2 us, off at 2.2 us, on again at 3.0 us)
ven en_src 0 pwl(0 0 200n 0 200.04n {vdd} 2.2u {vdd} 2.20004u 0 3u 0 3.00004u {vdd})
xdrv1 en_n en_src vdd_l 0 sg13g2_inv_1
xdrv2 en en_n vdd_l 0 sg13g2_inv_1

xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias

* load each port with a consumer diode behind an ammeter
* the icp diode sits near 0.65 V to test the cascodes
vm_icp icp l_icp 0
xl_icp l_icp l_icp 0 0 sg13_lv_nmos w=2u l=1u
vm_ivco0 ivco0 l_ivco0 0
xl_ivco0 l_ivco0 l_ivco0 0 0 sg13_lv_nmos w=10u l=0.5u
vm_ivco1 ivco1 l_ivco1 0
xl_ivco1 l_ivco1 l_ivco1 0 0 sg13_lv_nmos w=10u l=0.5u
vm_ipre0 ipre0 l_ipre0 0
xl_ipre0 l_ipre0 l_ipre0 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ipre1 ipre1 l_ipre1 0
xl_ipre1 l_ipre1 l_ipre1 0 0 sg13_lv_nmos w=5u l=0.5u
vm_itap0 itap0 l_itap0 0
xl_itap0 l_itap0 l_itap0 0 0 sg13_lv_nmos w=5u l=0.5u
vm_itap1 itap1 l_itap1 0
xl_itap1 l_itap1 l_itap1 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ibuf0 ibuf0 l_ibuf0 0
xl_ibuf0 l_ibuf0 l_ibuf0 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ibuf1 ibuf1 l_ibuf1 0
xl_ibuf1 l_ibuf1 l_ibuf1 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ibuf2 ibuf2 l_ibuf2 0
xl_ibuf2 l_ibuf2 l_ibuf2 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ibuf3 ibuf3 l_ibuf3 0
xl_ibuf3 l_ibuf3 l_ibuf3 0 0 sg13_lv_nmos w=5u l=0.5u

* add route loads between blocks
xw_icp icp 0 cparasitic c=30f
xw_ivco0 ivco0 0 cparasitic c=30f
xw_ivco1 ivco1 0 cparasitic c=30f
xw_ipre0 ipre0 0 cparasitic c=30f
xw_ipre1 ipre1 0 cparasitic c=30f
xw_itap0 itap0 0 cparasitic c=30f
xw_itap1 itap1 0 cparasitic c=30f
xw_ibuf0 ibuf0 0 cparasitic c=50f
xw_ibuf1 ibuf1 0 cparasitic c=50f
xw_ibuf2 ibuf2 0 cparasitic c=50f
xw_ibuf3 ibuf3 0 cparasitic c=50f
xw_vmid vmid 0 cparasitic c=30f
xw_en en 0 cparasitic c=20f

.control
set num_threads=1
echo "bias_quick: transient, en rises at 0.2 us, falls at 2.2 us, rises at 3.0 us"
tran 1n 5u 0 2n

* resample on a 1 ns grid so that sample k sits at k ns
echo "bias_quick: resampling on a 1 ns grid"
linearize v(vdd) v(vmid) v(xbias.pbias) v(xbias.pcas) v(xbias.vref) v(xbias.dref) i(vdd_b) i(vm_icp) i(vm_ivco0) i(vm_ivco1) i(vm_ipre0) i(vm_ipre1) i(vm_itap0) i(vm_itap1) i(vm_ibuf0) i(vm_ibuf1) i(vm_ibuf2) i(vm_ibuf3)
if length(time) < 5001
  echo "bias_quick: ERROR, transient stopped early"
  quit 1
end
let k = vector(length(time))
let first = (k ge 200) * (k le 2150)
let second = (k ge 3000) * (k le 4950)

* convert port currents to uA
let c_icp_ua = 1e6*i(vm_icp)
let c_ivco0_ua = 1e6*i(vm_ivco0)
let c_ivco1_ua = 1e6*i(vm_ivco1)
let c_ipre0_ua = 1e6*i(vm_ipre0)
let c_ipre1_ua = 1e6*i(vm_ipre1)
let c_itap0_ua = 1e6*i(vm_itap0)
let c_itap1_ua = 1e6*i(vm_itap1)
let c_ibuf0_ua = 1e6*i(vm_ibuf0)
let c_ibuf1_ua = 1e6*i(vm_ibuf1)
let c_ibuf2_ua = 1e6*i(vm_ibuf2)
let c_ibuf3_ua = 1e6*i(vm_ibuf3)
let idd = -1e6*i(vdd_b)
let ioutsum = c_icp_ua+c_ivco0_ua+c_ivco1_ua+c_ipre0_ua+c_ipre1_ua+c_itap0_ua+c_itap1_ua+c_ibuf0_ua+c_ibuf1_ua+c_ibuf2_ua+c_ibuf3_ua

* time the settling to 2 % after each rising edge of en
set names = ( icp_ua ivco0_ua ivco1_ua ipre0_ua ipre1_ua itap0_ua itap1_ua ibuf0_ua ibuf1_ua ibuf2_ua ibuf3_ua )
set fail = 0
let startup_ns = 0
let restart_ns = 0
let overshoot_pct = 0
echo "bias_quick: reading port currents"
let result = vector(11)
let j = 0
foreach n $names
  let cur = c_$n
  let on1 = 0
  let on2 = 0
  let t1 = 0
  let t2 = 0
  let on1 = mean(cur[2000,2150])
  let on2 = mean(cur[4800,4950])
  if on1 < 1
    echo "bias_quick: ERROR, $n carries no current"
    set fail = 1
  end
  if abs(on2 - on1) > 0.01*on1
    echo "bias_quick: ERROR, $n differs after the restart"
    set fail = 1
  end
  let result[j] = on1
  let out1 = first * (abs(cur - on1) gt 0.02*on1) * k
  let out2 = second * (abs(cur - on2) gt 0.02*on2) * k
  let t1 = vecmax(out1) + 1 - 200
  let t2 = vecmax(out2) + 1 - 3000
  if t1 < 1
    echo "bias_quick: ERROR, no start-up edge found on $n"
    set fail = 1
  end
  if t2 < 1
    echo "bias_quick: ERROR, no restart edge found on $n"
    set fail = 1
  end
  if t1 > startup_ns
    let startup_ns = t1
  end
  if t2 > restart_ns
    let restart_ns = t2
  end
  let ov = 100*(vecmax(cur[200,2150]) - on1)/on1
  if ov > overshoot_pct
    let overshoot_pct = ov
  end
  let j = j + 1
end

* read supply, vmid and the off state
echo "bias_quick: reading supply, vmid and off state"
let vmid_v = 0
let idd_ua = 0
let vmid_v = mean(v(vmid)[2000,2150])
let idd_ua = mean(idd[2000,2150])
let power_uw = mean(idd[2000,2150]*v(vdd)[2000,2150])
let idd_off_ua = mean(idd[2800,2950])
let ioff_ua = vecmax(abs(ioutsum[2800,2950]))
let own_ua = idd_ua - mean(ioutsum[2000,2150])
let pbias_v = mean(v(xbias.pbias)[2000,2150])
let pcas_v = mean(v(xbias.pcas)[2000,2150])
let vref_v = mean(v(xbias.vref)[2000,2150])
let mirror_vsd_v = mean(v(vdd)[2000,2150] - v(xbias.dref)[2000,2150])
if vmid_v < 0.1
  echo "bias_quick: ERROR, vmid missing"
  set fail = 1
end
if idd_ua < 1
  echo "bias_quick: ERROR, supply current missing"
  set fail = 1
end
if ioff_ua > 1
  echo "bias_quick: ERROR, outputs carry current with en low"
  set fail = 1
end
if $fail = 1
  echo "bias_quick: ERROR, a measurement failed"
  quit 1
end
let j = 0
foreach n $names
  let val = result[j]
  echo "$n = $&val"
  let j = j + 1
end
echo "vmid_v = $&vmid_v"
echo "startup_ns = $&startup_ns"
echo "restart_ns = $&restart_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "idd_ua = $&idd_ua"
echo "own_ua = $&own_ua"
echo "power_uw = $&power_uw"
echo "idd_off_ua = $&idd_off_ua"
echo "ioff_ua = $&ioff_ua"
echo "pbias_v = $&pbias_v"
echo "pcas_v = $&pcas_v"
echo "vref_v = $&vref_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "bias_quick: done"
.endc
.end
