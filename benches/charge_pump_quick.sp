* Charge pump currents, mismatch and charge per cycle
.csparam vddc = {vdd}
* 1 TOhm from each node to ground gives the late sampler's dynamic TSPC nodes a DC path; without
* it the static operating points failed at ss, 1.14 V, -40 C (Design failures).
.option noinit rshunt=1e12

vsup vdd 0 {vdd}

* Feed the pumps from the bias block
* icp feeds the static pump and ibuf0, ibuf1 the PFD-driven pumps. The other outputs run into NMOS diodes.
xbias vdd icp iv0 iv1 ip0 ip1 it0 it1 ib0 ib1 ib2 ib3 vmid vdd 0 bias
vib icp ibias 0
vib2 ib0 ibias2 0
vib3 ib1 ibias3 0
xl1 iv0 iv0 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xl2 iv1 iv1 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xl3 ip0 ip0 0 0 sg13_lv_nmos w=5u l=1u ; 50 uA port
xl4 ip1 ip1 0 0 sg13_lv_nmos w=5u l=1u
xl5 it0 it0 0 0 sg13_lv_nmos w=5u l=1u
xl6 it1 it1 0 0 sg13_lv_nmos w=5u l=1u
xl9 ib2 ib2 0 0 sg13_lv_nmos w=5u l=1u
xl10 ib3 ib3 0 0 sg13_lv_nmos w=5u l=1u

* Set the static pump from sources
xs sup supb sdn sdnb sout shold vmid ibias vdd 0 charge_pump
vstup sup 0 0
vstupb supb 0 {vdd}
vstdn sdn 0 0
vstdnb sdnb 0 {vdd}
vsthold shold 0 0
vstout sout 0 0.55

* Drive two pumps from one PFD
* One pump works into a held output, the other into the loop filter.
vref refs 0 pulse(0 {vdd} 4n 40p 40p 3.3n {tref})
* The divider edge takes its own offset in each cycle, o0 to o11, set from the control section.
.param tref = 6.6667n
.param o0=0 o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0 o10=0 o11=0
vdiv divs 0 pwl(
+ {4n+0*tref+o0} 0 {4n+0*tref+o0+40p} {vdd} {4n+0*tref+o0+2.04n} {vdd} {4n+0*tref+o0+2.08n} 0
+ {4n+1*tref+o1} 0 {4n+1*tref+o1+40p} {vdd} {4n+1*tref+o1+2.04n} {vdd} {4n+1*tref+o1+2.08n} 0
+ {4n+2*tref+o2} 0 {4n+2*tref+o2+40p} {vdd} {4n+2*tref+o2+2.04n} {vdd} {4n+2*tref+o2+2.08n} 0
+ {4n+3*tref+o3} 0 {4n+3*tref+o3+40p} {vdd} {4n+3*tref+o3+2.04n} {vdd} {4n+3*tref+o3+2.08n} 0
+ {4n+4*tref+o4} 0 {4n+4*tref+o4+40p} {vdd} {4n+4*tref+o4+2.04n} {vdd} {4n+4*tref+o4+2.08n} 0
+ {4n+5*tref+o5} 0 {4n+5*tref+o5+40p} {vdd} {4n+5*tref+o5+2.04n} {vdd} {4n+5*tref+o5+2.08n} 0
+ {4n+6*tref+o6} 0 {4n+6*tref+o6+40p} {vdd} {4n+6*tref+o6+2.04n} {vdd} {4n+6*tref+o6+2.08n} 0
+ {4n+7*tref+o7} 0 {4n+7*tref+o7+40p} {vdd} {4n+7*tref+o7+2.04n} {vdd} {4n+7*tref+o7+2.08n} 0
+ {4n+8*tref+o8} 0 {4n+8*tref+o8+40p} {vdd} {4n+8*tref+o8+2.04n} {vdd} {4n+8*tref+o8+2.08n} 0
+ {4n+9*tref+o9} 0 {4n+9*tref+o9+40p} {vdd} {4n+9*tref+o9+2.04n} {vdd} {4n+9*tref+o9+2.08n} 0
+ {4n+10*tref+o10} 0 {4n+10*tref+o10+40p} {vdd} {4n+10*tref+o10+2.04n} {vdd} {4n+10*tref+o10+2.08n} 0
+ {4n+11*tref+o11} 0 {4n+11*tref+o11+40p} {vdd} {4n+11*tref+o11+2.04n} {vdd} {4n+11*tref+o11+2.08n} 0)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv div divs vdd 0 sg13g2_buf_2

* Hold the late sampler's clock low
* The sampler only loads ref, div, UP and DN here, and it is defined with its clock stopped.
xpfd ref div up upb dn dnb vdd 0 pfd
xsampler ref div up dn 0 late vdd 0 late_sampler
xcp up upb dn dnb out 0 vmid ibias2 vdd 0 charge_pump
vout out 0 0.55
* Hold ties cp to vmid for the operating point and lets go after the first cycle.
xcpf up upb dn dnb outf hold vmid ibias3 vdd 0 charge_pump
vhold hold 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
vsense outf cp 0
xlf cp vctrl 0 loop_filter
xvar vctrl 0 cap_cmim w=21.6u l=21.6u ; 0.7 pF for the varactors
xlog lq lqn ref late vdd vdd 0 sg13g2_dfrbp_1

* Wire loads between blocks
xw1 ref 0 cparasitic c=20f
xw2 div 0 cparasitic c=20f
xw3 up 0 cparasitic c=10f
xw4 upb 0 cparasitic c=10f
xw5 dn 0 cparasitic c=10f
xw6 dnb 0 cparasitic c=10f
xw7 late 0 cparasitic c=30f
xw8 cp 0 cparasitic c=20f
xw13 out 0 cparasitic c=20f
xw12 vctrl 0 cparasitic c=20f
xw9 sout 0 cparasitic c=20f
xw10 icp 0 cparasitic c=30f
xw11 vmid 0 cparasitic c=30f

* keep only the traces that the measurements read
.save i(vstout) i(vib) v(vmid) i(vout) i(vsense) v(cp) v(vctrl)

.control
set num_threads=1
set failures = 0

* Measure static currents across the window
* Each state is a DC sweep of the output, which starts every point from the last one.
echo "running static pump idle, up and dn at out = 0.30, 0.55 and 0.80 V"

* Solve the first point alone
* Run cold, the idle sweep's first point failed at slow (ss, 1.14 V, 125 C), and it
* converged once this operating point had been solved.
alter vstout dc = 0.30
op
alter vstout dc = 0.55
dc vstout 0.30 0.80 0.25
if length(v(vmid)) <> 3
  echo "pump error: the idle sweep holds no three points"
  quit 1
end
let a = -i(vstout)*1e6
set ioffs = ( $&a )
let a = i(vib)*1e6
set ibs = ( $&a )
let a = v(vmid)
set vms = ( $&a )
alter vstup dc = $&vddc
alter vstupb dc = 0
dc vstout 0.30 0.80 0.25
if length(v(vmid)) <> 3
  echo "pump error: the up sweep holds no three points"
  quit 1
end
let a = i(vstout)*1e6
set ions = ( $&a )
alter vstup dc = 0
alter vstupb dc = $&vddc
alter vstdn dc = $&vddc
alter vstdnb dc = 0
dc vstout 0.30 0.80 0.25
if length(v(vmid)) <> 3
  echo "pump error: the dn sweep holds no three points"
  quit 1
end
let a = -i(vstout)*1e6
set isinks = ( $&a )
alter vstdn dc = 0
alter vstdnb dc = $&vddc

set tags = ( v0p30 v0p55 v0p80 )
set volts = ( 0.30 0.55 0.80 )
set k = 1
while $k <= 3
  set tag = $tags[$k]
  set vo = $volts[$k]
  set ioff = $ioffs[$k]
  set ib = $ibs[$k]
  set vm = $vms[$k]
  let iup = $ions[$k] + $ioff
  let idn = $isinks[$k] - $ioff
  let mm = 200*(iup - idn)/(iup + idn)
  let ratio = iup/$ib
  echo "icp_up_ua_$tag = $&iup"
  echo "icp_dn_ua_$tag = $&idn"
  echo "offset_ua_$tag = $ioff"
  echo "mismatch_pct_$tag = $&mm"
  echo "icp_ratio_$tag = $&ratio"

  * Check both currents against eight reference units
  * The unit follows the bias block's rppd over the corners, so the pump is held to its ratio.
  let rdn = idn/$ib
  if abs(ratio - 8) > 0.8
    echo "pump error: up current $&iup uA, $&ratio units, at $vo V"
    let e = $failures + 1
    set failures = "$&e"
  end
  if abs(rdn - 8) > 0.8
    echo "pump error: dn current $&idn uA, $&rdn units, at $vo V"
    let e = $failures + 1
    set failures = "$&e"
  end
  if abs(mm) > 5
    echo "pump error: mismatch $&mm % at $vo V"
    let e = $failures + 1
    set failures = "$&e"
  end
  let kn = $k + 1
  set k = "$&kn"
end
echo "ibias_ua = $ib"
echo "vmid_v = $vm"

* Check hold
* The tie resistance includes the vmid divider of the bias block (about 0.5 kOhm).
echo "running static pump held"
alter vsthold dc = $&vddc
dc vstout 0.50 0.55 0.05
if length(v(vmid)) <> 2
  echo "pump error: the held sweep holds no two points"
  quit 1
end
let a = i(vstout)*1e6
set iheld = ( $&a )
set ih0 = $iheld[2]
alter vstout dc = 0.55
alter vstup dc = $&vddc
alter vstupb dc = 0
op
let ih = i(vstout)*1e6 - $ih0
echo "hold_pump_ua = $&ih"
alter vstup dc = 0
alter vstupb dc = $&vddc
let ron = 0.05/(($iheld[1] - $ih0)*1e-6)
echo "hold_tie_ohm = $&ron"
alter vsthold dc = 0

* Measure charge per cycle against offset
* Charge into out counts positive.
set offs = ( -2.0 -1.0 -0.5 0.0 0.2 0.5 0.67 1.0 1.5 2.0 )
set labs = ( m2p0 m1p0 m0p5 0p0 p0p2 p0p5 p0p67 p1p0 p1p5 p2p0 )
set k = 1
set nu = 0
set sx = 0
set sy = 0
set sxx = 0
set sxy = 0
set nd = 0
set dx = 0
set dy = 0
set dxx = 0
set dxy = 0
set qprev = 0
set oprev = 0
set lockoff = 99

* Run every offset in one transient
* The first offset holds for three cycles from the operating point and each later one for a
* single cycle, since the held pump and the PFD start every cycle from the same state.
let ov = $offs[1]*1e-9
alterparam o0 = $&ov
alterparam o1 = $&ov
set c = 2
foreach off $offs
  let ov = $off*1e-9
  alterparam o$c = $&ov
  let cn = $c + 1
  set c = "$&cn"
end
reset
echo "running pfd and pump, one offset a cycle from -2 to 2 ns"
tran 2p 80.8n 0 10p
let tend = time[length(time) - 1]
if tend < 80.7n
  echo "pump error: the offset run stopped early"
  quit 1
end

foreach off $offs
  set lab = $labs[$k]

  * Integrate over the offset's own reference cycle
  let t1 = 4e-9 + ($k + 1)*6.6667e-9 - 3.3333e-9
  let t2 = t1 + 6.6667e-9
  meas tran q_$lab integ i(vout) from=$&t1 to=$&t2
  let qfc = q_$lab*1e15
  echo "charge_fc_$lab = $&qfc"

  * Check the sign
  * A lagging divider must give net up charge.
  if $off > 0.9
    if qfc le 0
      echo "pump error: offset $off ns gives no net up charge"
      let e = $failures + 1
      set failures = "$&e"
    end
  end
  if $off < 0.1
    if qfc ge 0
      echo "pump error: offset $off ns gives no net down charge"
      let e = $failures + 1
      set failures = "$&e"
    end
  end

  * Sum for the slopes beyond 0.4 ns either side
  if $off > 0.4
    let a = $nu + 1
    set nu = "$&a"
    let a = $sx + $off
    set sx = "$&a"
    let a = $sy + qfc
    set sy = "$&a"
    let a = $sxx + $off*$off
    set sxx = "$&a"
    let a = $sxy + $off*qfc
    set sxy = "$&a"
  end
  if $off < -0.4
    let a = $nd + 1
    set nd = "$&a"
    let a = $dx + $off
    set dx = "$&a"
    let a = $dy + qfc
    set dy = "$&a"
    let a = $dxx + $off*$off
    set dxx = "$&a"
    let a = $dxy + $off*qfc
    set dxy = "$&a"
  end

  * Find the lock point
  if $k > 1
    if $qprev lt 0
      if qfc ge 0
        let a = $oprev + ($off - $oprev)*(-$qprev)/(qfc - $qprev)
        set lockoff = "$&a"
      end
    end
  end
  set qprev = "$&qfc"
  set oprev = $off
  let kn = $k + 1
  set k = "$&kn"
end

* Measure ripple in lock with the loop filter
if $lockoff < 90
  echo "running pfd and pump into the loop filter at the lock offset"
  let ov = $lockoff*1e-9
  set c = 0
  while $c < 12
    alterparam o$c = $&ov
    let cn = $c + 1
    set c = "$&cn"
  end
  reset
  tran 2p 40.8n 0 10p
  let t1 = 4e-9 + 5*6.6667e-9 - 3.3333e-9
  let t2 = t1 + 6.6667e-9
  meas tran cpmax max v(cp) from=$&t1 to=$&t2
  meas tran cpmin min v(cp) from=$&t1 to=$&t2
  meas tran vcmax max v(vctrl) from=$&t1 to=$&t2
  meas tran vcmin min v(vctrl) from=$&t1 to=$&t2
  meas tran qlock integ i(vsense) from=$&t1 to=$&t2
  let rcp = (cpmax - cpmin)*1e3
  let rvc = (vcmax - vcmin)*1e3
  let qf = qlock*1e15
  echo "cp_ripple_mv = $&rcp"
  echo "vctrl_ripple_mv = $&rvc"
  echo "filter_charge_fc_lock = $&qf"
end

* Fit the slopes
* fC/ns is uA.
let su = ($nu*$sxy - $sx*$sy)/($nu*$sxx - $sx*$sx)
let sd = ($nd*$dxy - $dx*$dy)/($nd*$dxx - $dx*$dx)
echo "charge_slope_up_ua = $&su"
echo "charge_slope_dn_ua = $&sd"
echo "lock_offset_ns = $lockoff"
if $lockoff > 90
  echo "pump error: charge never crosses zero"
  let e = $failures + 1
  set failures = "$&e"
end
echo "pump_failures = $failures"
.endc
.end
