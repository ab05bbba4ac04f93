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
xl5 it0 it0 0 0 sg13_lv_nmos w=5u l=1u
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

* Clock the sampler from a dummy prescaler as in the top
* The tap buffer takes core Q's swing, 0.5 V differential peak through 200 ohm a side, and the
* prescaler's own output stage sets the duty cycle at the sampler's pin. The control block
* sets the oscillator frequency of each run.
vsp sp 0 sin(0.6 0.25 4e9 0 0 90)
vsn sn 0 sin(0.6 0.25 4e9 0 0 270)
rsp sp qp 200
rsn sn qn 200
xtapq qp qn tqp tqn it1 vdd 0 tap_buffer
xtied dlo vdd 0 sg13g2_tielo
xpred tqp tqn dlo dlo pclk ip1 vdd 0 prescaler

* Load the prescaler's output with the MMD stand-in of the top
xmmdla pclkb pclk vdd 0 sg13g2_inv_8
xmmdlb pclkb pclk vdd 0 sg13g2_inv_1
xmmdlc pclkb pclk vdd 0 sg13g2_inv_1
xmmdld pclkb pclk vdd 0 sg13g2_inv_1
xmmdle pclkb pclk vdd 0 sg13g2_inv_2

* Start the latches from a set state
* The operating point does not converge with the CML latches balanced.
.ic v(xpred.ckp)={vdd-0.1} v(xpred.ckn)={vdd-0.5} v(xpred.nb)={vdd}
.ic v(xpred.q1p)={vdd-0.5} v(xpred.q1n)={vdd} v(xpred.q2p)={vdd-0.5} v(xpred.q2n)={vdd}
.ic v(xpred.m1p)={vdd} v(xpred.m1n)={vdd-0.5} v(xpred.m2p)={vdd-0.5} v(xpred.m2n)={vdd}

* Supply the PFD and the pump separately
* The pump output is held at mid-window.
vpfd vddpfd 0 {vdd}
vpump vddpump 0 {vdd}
xdut ref div up upb dn dnb vddpfd 0 pfd
xsampler ref div up dn pclk late vddpfd 0 late_sampler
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
xw11 pclk 0 cparasitic c=30f
xw12 pclk 0 cparasitic c=15f ; pred beside the dummy prescaler
xw13 pclkb 0 cparasitic c=10f
xw14 qp 0 cparasitic c=15f
xw15 qn 0 cparasitic c=15f
xw16 tqp 0 cparasitic c=15f
xw17 tqn 0 cparasitic c=15f
xw18 dlo 0 cparasitic c=2f

.control
set num_threads=1
option klu

* Offsets in ns, each held for a number of reference cycles
* A divider lags for positive offsets. The in-lock range is a lag of 0.1 to 1.4 ns (the
* offset share, the MASH swing and the pump's static lag at the window's top), and the row's
* bounds are 1.5 and 2.2 ns. The fast prescaler clock gives the earliest sample, so it runs
* the offsets that must leave late low, and the slow clock runs those that must set it. The
* bounds run 8 cycles, so that the clock takes 8 phases spread over its period. The reset
* pulse and the powers are read in the zero-offset cycle, on the fast run's clock.
set offs1 = ( -1.5 0 0.1 0.7 1.0 1.3 1.4 1.5 )
set reps1 = ( 8 1 1 1 1 1 1 8 )
set offs2 = ( -2.2 2.2 )
set reps2 = ( 8 8 )
let vh = $&vddc/2
set vhalf = "$&vh"
set period = 6.6667e-9

* Prescaler periods of the two runs
* A reference period holds 13 5/8 and 12 7/8 of them, so 8 cycles see 8 phases spread
* evenly over the period. They stand for 4.088 and 3.862 GHz at the VCO, outside 4.08 and
* 3.92, so each run is a little harder than the band's end.
set pcks = ( 4.89299e-10 5.17802e-10 )
set pnames = ( fast slow )

* Keep running values in variables
* Vectors do not outlive the next analysis.
set errors = 0
set reset_ps = 0
set pfd_uw = 0
set pump_uw = 0
set lagmin = 9
set lagmax = 0
set leadmin = 9
set leadmax = 0

let vd = $&vddc

foreach run 1 2
  if $run = 1
    set offs = ( $offs1 )
    set reps = ( $reps1 )
  else
    set offs = ( $offs2 )
    set reps = ( $reps2 )
  end
  set pck = $pcks[$run]
  set pname = $pnames[$run]

  * Build the divider wave, one offset a cycle
  * Cycle 0 repeats the first offset, so every read cycle follows a full one. The offsets
  * rise through the list, so each read ends before the next cycle's edges.
  set pts = ( 0 0 )
  set k = 0
  set n = 1
  foreach off $offs
    set r = $reps[$n]
    if $n = 1
      let rn = $r + 1
      set r = "$&rn"
    end
    let j = 0
    while j < $r
      let rise0 = 4e-9 + $k*$period + $off*1e-9
      let rise1 = rise0 + 40e-12
      let fall0 = rise0 + 2.04e-9
      let fall1 = rise0 + 2.08e-9
      set pts = ( $pts $&rise0 0 $&rise1 $&vddc $&fall0 $&vddc $&fall1 0 )
      let kn = $k + 1
      set k = "$&kn"
      let j = j + 1
    end
    let nn = $n + 1
    set n = "$&nn"
  end
  alter @vdiv[pwl] = [ $pts ]

  * Stop once the last flag is read
  * The latest read comes 3.2 ns after a divider lagging by 2.2 ns.
  let tstop = 4e-9 + ($k - 1)*$period + 5.8e-9

  * Run the sweep with the oscillator of this run, twice the prescaler clock
  let fvco = 2/$pck
  alter @vsp[sin] = [ 0.6 0.25 $&fvco 0 0 90 ]
  alter @vsn[sin] = [ 0.6 0.25 $&fvco 0 0 270 ]
  echo "running $k cycles with the $pname prescaler clock, period $pck s"

  * Hold the step to 10 ps, about 25 a cycle of the oscillator
  * At 20 ps the tap buffer's tail lost its time step at ss and -40 C within 0.2 ns.
  tran 2p $&tstop 0 10p

  * Read the clock's duty cycle at the sampler's pin
  meas tran crise when v(pclk)=$vhalf rise=1 td=10n
  meas tran cfall when v(pclk)=$vhalf fall=1 td=$&crise
  meas tran cnext when v(pclk)=$vhalf rise=1 td=$&cfall
  let duty = 100*(cfall - crise)/(cnext - crise)
  if $run = 1
    echo "clock_duty_fast_pct = $&duty"
  else
    echo "clock_duty_slow_pct = $&duty"
  end

  * Read late after the later of the two edges of every cycle
  * Each cycle's threshold is its offset plus the time from the end of UP (DN for a leading
  * divider) at the sample flip-flop's input to the sample clock, so the thresholds come with
  * the flags.
  set k = 1
  set n = 1
  foreach off $offs
    set r = $reps[$n]
    set flagged = 0
    let j = 0
    while j < $r
      let t2 = 4e-9 + $k*$period
      let tedge = t2 + $off*1e-9
      let tlate = t2 + 3.2e-9
      if $off > 0
        let tlate = tedge + 3.2e-9
        meas tran tfall when v(xsampler.upd)=$vhalf fall=1 td=$&t2
        meas tran tsample when v(xsampler.refd)=$vhalf rise=1 td=$&t2
      else
        meas tran tfall when v(xsampler.dnd)=$vhalf fall=1 td=$&tedge
        meas tran tsample when v(xsampler.divd)=$vhalf rise=1 td=$&tedge
      end
      let thr = abs($off) + (tsample - tfall)*1e9
      meas tran vl find v(late) at=$&tlate
      let lateflag = vl gt $vhalf
      let fl = $flagged + lateflag
      set flagged = "$&fl"

      * Check that the flag agrees with the threshold
      * The sampler needs UP a setup time before its clock, so a flag may come with a
      * threshold up to 0.25 ns above the offset, never below it by more than 0.05 ns.
      if lateflag > 0.5
        if thr > abs($off) + 0.25
          echo "late error: offset $off ns flags with its threshold at $&thr ns"
          let e = $errors + 1
          set errors = "$&e"
        end
      else
        if thr < abs($off) - 0.05
          echo "late error: offset $off ns stays low with its threshold at $&thr ns"
          let e = $errors + 1
          set errors = "$&e"
        end
      end

      * Keep the lowest threshold of the fast clock and the highest of the slow one
      if $off > 0
        if $run = 1
          if thr < $lagmin
            set lagmin = "$&thr"
          end
        else
          if thr > $lagmax
            set lagmax = "$&thr"
          end
        end
      end
      if $off < 0
        if $run = 1
          if thr < $leadmin
            set leadmin = "$&thr"
          end
        else
          if thr > $leadmax
            set leadmax = "$&thr"
          end
        end
      end

      * Measure the widths in the first cycle of each offset
      if j = 0
        let tup = t2 - 1e-9
        let tdn = t2 + $off*1e-9 - 0.5e-9
        meas tran tupw trig v(up) val=$vhalf rise=1 td=$&tup targ v(up) val=$vhalf fall=1 td=$&tup
        meas tran tdnw trig v(dn) val=$vhalf rise=1 td=$&tdn targ v(dn) val=$vhalf fall=1 td=$&tdn
        let upps = tupw*1e12
        let dnps = tdnw*1e12
        echo "offset $off ns, $pname clock: up $&upps ps, dn $&dnps ps"
      end

      * Read the reset pulse and the powers at zero offset
      if $off = 0
        let tup = t2 - 1e-9
        meas tran tup0 trig v(up) val=$vhalf rise=1 td=$&tup targ v(up) val=$vhalf fall=1 td=$&tup
        meas tran tdn0 trig v(dn) val=$vhalf rise=1 td=$&tup targ v(dn) val=$vhalf fall=1 td=$&tup
        let rp = tup0*1e12
        if tdn0 < tup0
          let rp = tdn0*1e12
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
      let kn = $k + 1
      set k = "$&kn"
      let j = j + 1
    end
    echo "offset $off ns, $pname clock: late in $flagged of $r cycles"

    * Check the flag against 1.5 and 2.2 ns
    let mag = abs($off)
    if mag > 2.15
      if $flagged < $r
        echo "late error: offset $off ns reads 0 in some cycle"
        let e = $errors + 1
        set errors = "$&e"
      end
    end
    if mag < 1.55
      if $flagged > 0
        echo "late error: offset $off ns reads 1 in some cycle"
        let e = $errors + 1
        set errors = "$&e"
      end
    end
    let nn = $n + 1
    set n = "$&nn"
  end
end

* Report
let ib = mean(i(vib))*1e6
echo "ibias_ua = $&ib"
echo "reset_pulse_ps = $reset_ps"
echo "pfd_power_uw = $pfd_uw"
echo "pump_power_uw = $pump_uw"
echo "late_lag_min_ns = $lagmin"
echo "late_lag_max_ns = $lagmax"
echo "late_lead_min_ns = $leadmin"
echo "late_lead_max_ns = $leadmax"
echo "late_errors = $errors"
.endc
.end
