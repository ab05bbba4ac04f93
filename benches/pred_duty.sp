* Duty cycle of the dummy prescaler's output at the late sampler
* KLU, since the sparse solver lost the prescaler's operating point at ss and -40 C (Design failures).
.option method=trap klu
.csparam vddc = {vdd}

vdd vdd 0 {vdd}

* Enable the bias block through a kit inverter, unused outputs into diodes
venb enb 0 0
xen en enb vdd 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias
xd_icp icp icp 0 0 sg13_lv_nmos w=2u l=1u
xd_ivco0 ivco0 ivco0 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xd_ivco1 ivco1 ivco1 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xd_ipre0 ipre0 ipre0 0 0 sg13_lv_nmos w=4u l=0.26u
xd_itap0 itap0 itap0 0 0 sg13_lv_nmos w=2u l=0.5u
xd_ibuf0 ibuf0 ibuf0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xw_ipre1 ipre1 0 cparasitic c=30f
xw_itap1 itap1 0 cparasitic c=30f

* Drive the tap buffer like core Q, 0.5 V differential peak through 200 ohm a side
* The control block sets the frequency of each run.
vsp sp 0 sin(0.6 0.25 4e9 0 0 90)
vsn sn 0 sin(0.6 0.25 4e9 0 0 270)
rsp sp qp 200
rsn sn qn 200
xwqp qp 0 cparasitic c=15f
xwqn qn 0 cparasitic c=15f
xtapq qp qn tqp tqn itap1 vdd 0 tap_buffer
xwtqp tqp 0 cparasitic c=15f
xwtqn tqn 0 cparasitic c=15f

* Dummy prescaler held at divide by 2, as in the top
xtied dlo vdd 0 sg13g2_tielo
xwdlo dlo 0 cparasitic c=2f
xpred tqp tqn dlo dlo pred ipre1 vdd 0 prescaler

* Load pred as in the top: its wires, the MMD stand-in and the late sampler
xwpred pred 0 cparasitic c=15f
xwpclk pred 0 cparasitic c=30f
xmmdla predb pred vdd 0 sg13g2_inv_8
xmmdlb predb pred vdd 0 sg13g2_inv_1
xmmdlc predb pred vdd 0 sg13g2_inv_1
xmmdld predb pred vdd 0 sg13g2_inv_1
xmmdle predb pred vdd 0 sg13g2_inv_2
xwpredb predb 0 cparasitic c=10f
xtiel low vdd 0 sg13g2_tielo
xsampler low low low low pred late vdd 0 late_sampler
xwlate late 0 cparasitic c=20f

* Start the latches from a set state
* The operating point does not converge with the CML latches balanced.
.ic v(xpred.ckp)={vdd-0.1} v(xpred.ckn)={vdd-0.5} v(xpred.nb)={vdd}
.ic v(xpred.q1p)={vdd-0.5} v(xpred.q1n)={vdd} v(xpred.q2p)={vdd-0.5} v(xpred.q2n)={vdd}
.ic v(xpred.m1p)={vdd} v(xpred.m1n)={vdd-0.5} v(xpred.m2p)={vdd-0.5} v(xpred.m2n)={vdd}

.control
set num_threads=1
let vh = $&vddc/2
set vhalf = "$&vh"

* VCO frequencies of the two pfd_quick runs
set fins = ( 4.08749e9 3.86248e9 )
set names = ( fast slow )
set periods = 24
set errors = 0
set lowest = 100
set highest = 0

foreach run 1 2
  set fin = $fins[$run]
  set name = $names[$run]
  alter @vsp[sin] = [ 0.6 0.25 $fin 0 0 90 ]
  alter @vsn[sin] = [ 0.6 0.25 $fin 0 0 270 ]
  let tstep = 1/$fin/50
  let tpclk = 2/$fin
  let tstop = 12e-9 + ($periods + 2)*tpclk
  echo "running the dummy prescaler at $fin Hz"
  tran $&tstep $&tstop 0 $&tstep

  * Read the high share of each period at the pin from 12 ns
  * The input coupling and the bias settle before then.
  set dmin = 100
  set dmax = 0
  set dsum = 0
  let t = 12e-9
  let k = 0
  while k < $periods
    meas tran trise when v(pred)=$vhalf rise=1 td=$&t
    meas tran tfall when v(pred)=$vhalf fall=1 td=$&trise
    meas tran tnext when v(pred)=$vhalf rise=1 td=$&tfall
    let period = tnext - trise
    let duty = 100*(tfall - trise)/period

    * Check the division by 2
    if abs(period - tpclk) > 0.05*tpclk
      echo "duty error: period $&period s at $fin Hz, expected $&tpclk"
      let e = $errors + 1
      set errors = "$&e"
    end
    if duty < $dmin
      set dmin = "$&duty"
    end
    if duty > $dmax
      set dmax = "$&duty"
    end
    let s = $dsum + duty
    set dsum = "$&s"
    let t = tnext - tpclk/4
    let k = k + 1
  end
  let mean = $dsum/$periods
  if $run = 1
    echo "duty_fast_mean_pct = $&mean"
    echo "duty_fast_min_pct = $dmin"
    echo "duty_fast_max_pct = $dmax"
  else
    echo "duty_slow_mean_pct = $&mean"
    echo "duty_slow_min_pct = $dmin"
    echo "duty_slow_max_pct = $dmax"
  end

  if $dmin < $lowest
    set lowest = $dmin
  end
  if $dmax > $highest
    set highest = $dmax
  end
end

* Report
echo "duty_min_pct = $lowest"
echo "duty_max_pct = $highest"
echo "duty_errors = $errors"
.endc
.end
