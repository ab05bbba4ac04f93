* PFD pulse widths and late flag against phase offset
.csparam vddc = {vdd}
.option noinit

vsup vdd 0 {vdd}

* Feed the pump from the bias block
* The outputs that serve other blocks run into NMOS diodes.
xbias vdd icp iv0 iv1 ip0 ip1 it0 it1 ib0 ib1 ib2 ib3 vmid vdd 0 bias
vib icp ibias 0
xl1 iv0 iv0 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xl2 iv1 iv1 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xl3 ip0 ip0 0 0 sg13_lv_nmos w=5u l=1u ; 50 uA port
xl4 ip1 ip1 0 0 sg13_lv_nmos w=5u l=1u
xl5 it0 it0 0 0 sg13_lv_nmos w=5u l=1u
xl6 it1 it1 0 0 sg13_lv_nmos w=5u l=1u
xl7 ib0 ib0 0 0 sg13_lv_nmos w=5u l=1u
xl8 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u
xl9 ib2 ib2 0 0 sg13_lv_nmos w=5u l=1u
xl10 ib3 ib3 0 0 sg13_lv_nmos w=5u l=1u

* Drive ref and div through kit buffers
* The control block places one divider pulse in every reference cycle.
vref refs 0 pulse(0 {vdd} 4n 40p 40p 3.3n 6.6667n)
vdiv divs 0 pwl(0 0 1 0)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv div divs vdd 0 sg13g2_buf_2

* Supply the PFD and the pump separately
* The pump output is held at mid-window.
vpfd vddpfd 0 {vdd}
vpump vddpump 0 {vdd}
xdut ref div up upb dn dnb late vddpfd 0 pfd
xcp up upb dn dnb out 0 vmid ibias vddpump 0 charge_pump
vout out 0 0.55

* Load late with a logic flip-flop
xlog lq lqn ref late vdd vdd 0 sg13g2_dfrbp_1

* Wire loads between blocks
xw1 ref 0 cparasitic c=20f
xw2 div 0 cparasitic c=20f
xw3 up 0 cparasitic c=10f
xw4 upb 0 cparasitic c=10f
xw5 dn 0 cparasitic c=10f
xw6 dnb 0 cparasitic c=10f
xw7 late 0 cparasitic c=30f
xw8 out 0 cparasitic c=20f
xw9 icp 0 cparasitic c=30f
xw10 vmid 0 cparasitic c=30f

.control
set num_threads=1
set offs = ( 0.0 -3.0 -2.5 -2.4 -2.3 -2.2 -2.1 -2.0 -1.9 -1.8 -1.7 -1.6 -1.5 -1.4 -1.3 -1.0 -0.2 0.2 1.0 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 3.0 )
set labs = ( zero m3p0 m2p5 m2p4 m2p3 m2p2 m2p1 m2p0 m1p9 m1p8 m1p7 m1p6 m1p5 m1p4 m1p3 m1p0 m0p2 p0p2 p1p0 p1p3 p1p4 p1p5 p1p6 p1p7 p1p8 p1p9 p2p0 p2p1 p2p2 p2p3 p2p4 p2p5 p3p0 )
let vh = $&vddc/2
set vhalf = "$&vh"
set period = 6.6667e-9

* Keep running values in variables
* Vectors do not outlive the next analysis.
set errors = 0
set lag0 = 0
set lag1 = 9
set lead0 = 0
set lead1 = 9
set reset_ps = 0
set pfd_uw = 0
set pump_uw = 0

* Run zero offset alone for two cycles
* The reset pulse and the powers are read in its second cycle. Read in the sweep,
* after a cycle with its own offset, the PFD power came out 3 % lower at fast.
let vd = $&vddc
alter @vdiv[pwl] = [ 0 0 4e-9 0 4.04e-9 $&vd 6.04e-9 $&vd 6.08e-9 0 10.6667e-9 0 10.7067e-9 $&vd 12.7067e-9 $&vd 12.7467e-9 0 ]
echo "running zero offset"
tran 2p 14.1n 0 10p
set zeroplot = $curplot

* Build the divider wave, one other offset per reference cycle
* Cycle 0 repeats the first offset, so every read cycle follows a full one. The
* offsets rise through the list, so each read ends before the next cycle's edges.
set pts = ( 0 0 )
set k = 0
set first = $offs[2]
foreach off $first $offs
  if $off <> 0
    let rise0 = 4e-9 + $k*$period + $off*1e-9
    let rise1 = rise0 + 40e-12
    let fall0 = rise0 + 2.04e-9
    let fall1 = rise0 + 2.08e-9
    set pts = ( $pts $&rise0 0 $&rise1 $&vddc $&fall0 $&vddc $&fall1 0 )
    let kn = $k + 1
    set k = "$&kn"
  end
end
alter @vdiv[pwl] = [ $pts ]

* Run the other offsets in one transient
let tstop = 4e-9 + 32*$period + 6e-9
echo "running 32 offsets in one transient to $&tstop s"
tran 2p $&tstop 0 10p
set sweepplot = $curplot

set n = 1
foreach off $offs
  set lab = $labs[$n]
  let kn = $n - 1
  set k = "$&kn"

  * Measure widths and flag in the read cycle
  if $off = 0
    setplot $zeroplot
    let t2 = 4e-9 + $period
  else
    setplot $sweepplot
    let t2 = 4e-9 + $k*$period
  end
  let tup = t2 - 1e-9
  let tdn = t2 + $off*1e-9 - 0.5e-9
  let tlate = t2 + 2.8e-9
  if $off > 0
    let tlate = t2 + $off*1e-9 + 2.8e-9
  end
  meas tran tup_$lab trig v(up) val=$vhalf rise=1 td=$&tup targ v(up) val=$vhalf fall=1 td=$&tup
  meas tran tdn_$lab trig v(dn) val=$vhalf rise=1 td=$&tdn targ v(dn) val=$vhalf fall=1 td=$&tdn
  meas tran vlate_$lab find v(late) at=$&tlate
  let upps = tup_$lab*1e12
  let dnps = tdn_$lab*1e12
  let lateflag = vlate_$lab gt $vhalf
  echo "offset $off ns"
  echo "up_ps_$lab = $&upps"
  echo "dn_ps_$lab = $&dnps"
  echo "late_$lab = $&lateflag"

  * Take reset pulse and power at zero offset
  if $off = 0
    let rp = upps
    if dnps < upps
      let rp = dnps
    end
    set reset_ps = "$&rp"
    let t1 = t2 - 0.5*$period
    let t3 = t2 + 0.5*$period
    meas tran ipfd avg i(vpfd) from=$&t1 to=$&t3
    meas tran ipump avg i(vpump) from=$&t1 to=$&t3
    let pw = -ipfd*$&vddc*1e6
    set pfd_uw = "$&pw"
    let pw = -ipump*$&vddc*1e6
    set pump_uw = "$&pw"
  end

  * Track the thresholds by sign
  let mag = abs($off)
  if $off > 0
    if lateflag > 0.5
      if mag < $lag1
        set lag1 = "$&mag"
      end
    else
      if mag > $lag0
        set lag0 = "$&mag"
      end
    end
  end
  if $off < 0
    if lateflag > 0.5
      if mag < $lead1
        set lead1 = "$&mag"
      end
    else
      if mag > $lead0
        set lead0 = "$&mag"
      end
    end
  end

  * Check the flag against 1.5 and 2.2 ns
  if mag > 2.15
    if lateflag < 0.5
      echo "late error: offset $off ns reads 0"
      let e = $errors + 1
      set errors = "$&e"
    end
  end
  if mag < 1.55
    if lateflag > 0.5
      echo "late error: offset $off ns reads 1"
      let e = $errors + 1
      set errors = "$&e"
    end
  end

  let nn = $n + 1
  set n = "$&nn"
end

* Report
let ib = mean(i(vib))*1e6
echo "ibias_ua = $&ib"
echo "reset_pulse_ps = $reset_ps"
echo "pfd_power_uw = $pfd_uw"
echo "pump_power_uw = $pump_uw"
if $lag0 > $lag1
  echo "late error: flag not monotonic for a lagging divider"
  let e = $errors + 1
  set errors = "$&e"
end
if $lead0 > $lead1
  echo "late error: flag not monotonic for a leading divider"
  let e = $errors + 1
  set errors = "$&e"
end
let thr = ($lag0 + $lag1)/2
echo "late_lag_threshold_ns = $&thr"
let thr = ($lead0 + $lead1)/2
echo "late_lead_threshold_ns = $&thr"
echo "late_errors = $errors"
.endc
.end
