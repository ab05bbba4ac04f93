* Late sampler with its clock stopped
.csparam vddc = {vdd}
.option noinit

vsup vdd 0 {vdd}

* Drive ref, div, UP and DN through kit buffers
* The control block writes one edge pair a reference cycle at 40 MHz.
vref refs 0 pwl(0 0 1 0)
vdiv divs 0 pwl(0 0 1 0)
vup ups 0 pwl(0 0 1 0)
vdn dns 0 pwl(0 0 1 0)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv div divs vdd 0 sg13g2_buf_2
xbup up ups vdd 0 sg13g2_buf_2
xbdn dn dns vdd 0 sg13g2_buf_2

* Drive the prescaler clock through a kit buffer
* The control block writes a 2 GHz square only where the clock runs, so that a stopped clock
* leaves no breakpoints.
vsquare square 0 pwl(0 0 1 0)
xbpclk pclk square vdd 0 sg13g2_buf_2

xsampler ref div up dn pclk late vdd 0 late_sampler

* Load late with a logic flip-flop
xlog lq lqn ref late vdd vdd 0 sg13g2_dfrbp_1

* Wire loads between blocks
xw1 ref 0 cparasitic c=20f
xw2 div 0 cparasitic c=20f
xw3 up 0 cparasitic c=15f
xw4 dn 0 cparasitic c=15f
xw5 pclk 0 cparasitic c=30f
xw6 late 0 cparasitic c=20f

.control
set num_threads=1
option klu
let vh = $&vddc/2
set vhalf = "$&vh"
let vd = $&vddc
set vrail = "$&vd"

* Divider offset of each reference cycle in ns, positive where div lags
* Cycle 0 is in lock and cycle 1 has DN high for 4 ns (late). The clock stops low after cycle 1
* and runs again 4.5 ns before cycle 4, stops high after cycle 4 and runs again before cycle 7.
* Cycles 2 and 3 keep DN late and cycles 4 to 7 have UP high for 4 ns. The sample comes about
* 2.7 ns after its edge at typical, so 4 ns leaves room at the slow corner.
set offs = ( 0.3 -4 -4 -4 4 4 4 4 )
set period = 25e-9
set first = 5e-9
set reset = 0.15e-9
let stop1 = $first + $period + 4.5e-9
let start1 = $first + 4*$period - 4.5e-9
let stop2 = $first + 4*$period + 4.5e-9
let start2 = $first + 7*$period - 4.5e-9
let tstop = $first + 7*$period + 5e-9

* Build the edges of every cycle
* UP rises with ref and DN with div, and both fall one reset delay after the later edge.
set ref_pts = ( 0 0 )
set div_pts = ( 0 0 )
set up_pts = ( 0 0 )
set dn_pts = ( 0 0 )
let k = 0
foreach off $offs
  let tref = $first + k*$period
  let tdiv = tref + $off*1e-9
  let tlast = tref
  if tdiv > tref
    let tlast = tdiv
  end
  let tclear = tlast + $reset
  let r1 = tref + 30e-12
  let rf0 = tref + 0.5*$period
  let rf1 = rf0 + 30e-12
  let d1 = tdiv + 30e-12
  let df0 = tdiv + 0.5*$period
  let df1 = df0 + 30e-12
  let c1 = tclear + 30e-12
  set ref_pts = ( $ref_pts $&tref 0 $&r1 $&vd $&rf0 $&vd $&rf1 0 )
  set div_pts = ( $div_pts $&tdiv 0 $&d1 $&vd $&df0 $&vd $&df1 0 )
  set up_pts = ( $up_pts $&tref 0 $&r1 $&vd $&tclear $&vd $&c1 0 )
  set dn_pts = ( $dn_pts $&tdiv 0 $&d1 $&vd $&tclear $&vd $&c1 0 )
  let k = k + 1
end
alter @vref[pwl] = [ $ref_pts ]
alter @vdiv[pwl] = [ $div_pts ]
alter @vup[pwl] = [ $up_pts ]
alter @vdn[pwl] = [ $dn_pts ]

* Build the clock, 500 ps periods with 25 ps edges
* The first burst ends low and the second high, each on a whole half period.
set square_pts = ( 0 0 )
foreach burst 1 2 3
  if $burst = 1
    let t = 0.2e-9
    let tend = stop1
  end
  if $burst = 2
    let t = start1
    let tend = stop2
  end
  if $burst = 3
    let t = start2
    let tend = tstop
  end
  while t < tend
    let a = t + 25e-12
    let b = t + 250e-12
    let c = b + 25e-12
    set square_pts = ( $square_pts $&t 0 $&a $&vd $&b $&vd $&c 0 )
    let t = t + 500e-12
  end
  if $burst = 2
    let a = t + 25e-12
    set square_pts = ( $square_pts $&t 0 $&a $&vd )
  end
end
alter @vsquare[pwl] = [ $square_pts ]

echo "running 8 reference cycles, clock stopped low and then high"
tran 10p $&tstop 0 100p

set errors = 0
set floating = 0

* Check late low in lock
* xstop samples osr at each reference edge and must neither set nor clear anything there.
let t0 = $first + 3e-9
let t1 = $first + $period - 2e-9
meas tran lock_max max v(late) from=$&t0 to=$&t1
if lock_max > $vhalf
  echo "late error: set in lock, $&lock_max V"
  let e = $errors + 1
  set errors = "$&e"
end

* Check late set by DN and kept over its own reference edge
let t0 = $first + $period - 0.3e-9
let t1 = $first + $period + 4e-9
meas tran set_min min v(late) from=$&t0 to=$&t1
if set_min < $vhalf
  echo "late error: DN high for 4 ns not flagged, or cleared at the next edge, $&set_min V"
  let e = $errors + 1
  set errors = "$&e"
end

* Check each stop: late cleared within two reference periods and held low
foreach case 1 2
  if $case = 1
    let tstopped = stop1
    let tstarted = start1
    set level = low
  else
    let tstopped = stop2
    let tstarted = start2
    set level = high
  end
  meas tran tclear when v(late)=$vhalf fall=1 td=$&tstopped
  let clear_ns = (tclear - tstopped)*1e9
  if $case = 1
    echo "late_clear_low_ns = $&clear_ns"
  else
    echo "late_clear_high_ns = $&clear_ns"
  end
  let t0 = tstopped + 2*$period
  meas tran held_max max v(late) from=$&t0 to=$&tstarted
  if held_max > 0.1*$vrail
    echo "late error: clock stopped $level, late at $&held_max V within two periods and the restart"
    let e = $errors + 1
    set errors = "$&e"
  end

  * Read every net of the sampler just before the restart
  * Series-stack nodes inside the TSPC stages (n1 to n4, nk) drive no gate, so they are left out.
  let tread = tstarted - 1e-9
  set nets = ( hi pck pckn cr crn cr2 cr2l cf cfn cf2 cf2l ca cb cc cd )
  set nets = ( $nets osr osrn ra1 ra1n ra2 ra2n rb1 rb1n rb2 rb2n rc1 rc1n rc2 rc2n rd1 rd1n rd2 rd2n rn refd )
  set nets = ( $nets osd osdn da1 da1n da2 da2n db1 db1n db2 db2n dc1 dc1n dc2 dc2n dd1 dd1n dd2 dd2n dn4 divd )
  set nets = ( $nets upd dnd stop stopn lup lupn ldn ldnn )
  set nets = ( $nets xtr.a xtr.b xtr.ak xtr.qk xtr2.a xtr2.b xtr2.ak xtr2.qk )
  set nets = ( $nets xtf.a xtf.b xtf.ak xtf.qk xtf2.a xtf2.b xtf2.ak xtf2.qk )
  foreach net $nets
    meas tran vnet find v(xsampler.$net) at=$&tread
    let margin = vnet
    if vnet > $vhalf
      let margin = $vrail - vnet
    end
    let pct = 100*margin/$vrail
    echo "clock stopped $level: $net at $&vnet V, $&pct % from its rail"
    if margin > 0.1*$vrail
      echo "node error: $net floats at $&vnet V with the clock stopped $level"
      let f = $floating + 1
      set floating = "$&f"
    end
  end
end

* Check the flag again after each restart
* div lags by 4 ns, so the reference sample flags UP in the first cycle.
foreach case 1 2
  let tread = $first + 4*$period + 5e-9
  if $case = 2
    let tread = $first + 7*$period + 5e-9
  end
  meas tran vrestart find v(late) at=$&tread
  if vrestart < $vhalf
    echo "late error: restart $case, UP high for 4 ns not flagged, $&vrestart V"
    let e = $errors + 1
    set errors = "$&e"
  end
end

* Report
let total = $errors + $floating
echo "late_errors = $errors"
echo "floating_nodes = $floating"
echo "stop_errors = $&total"
.endc
.end
