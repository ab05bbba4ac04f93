* ostiq QVCO known answer, one core detuned by 0.1 %
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_stand_in.inc
.option method=trap

* Expected answer. A hard-limited two-tank model shifts the lag of Q behind I by about
* -Q*eps/m^2 radians for small m, where eps is the fraction by which the Q core runs faster
* than the I core. m is the coupling ratio gm(coupling pair)/(gm(PMOS pair) + gm(NMOS pair))
* of core I at the bias point, read below. A faster Q core makes Q lag I by less than 90 deg and
* a slower one by more, and the deck prints this estimate as expected_deg beside the measured
* shifts. Each core in turn is slowed by a differential cparasitic across its own tank, sized from
* the measured frequency so that it adds 0.2 % of the tank capacitance.

* detuning capacitors, zero to start
xdeti ip in cparasitic c=1e-21
xdetq qp qn cparasitic c=1e-21

.control
set num_threads=1
* band 8, with the kicks for the rotation where qp lags ip
alter vnb3 dc = 0
alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
alter @ikq[pulse] = [ 0 1m 0.3625n 20p 20p 40p 1 ]

* read the coupling ratio and the coil at the bias point
echo "quadrature_detune: operating point"
op
let gmp = @n.xqvco.xcorei.xmp1.nsg13_lv_pmos[gm]
let gmn = @n.xqvco.xcorei.xmn1.nsg13_lv_nmos[gm]
let gmc = @n.xqvco.xcorei.xmc1.nsg13_lv_nmos[gm]
let ratio = gmc/(gmp + gmn)
let lcoil = @l.xqvco.xcoili.lcoil[inductance]
let rcoil = @r.xqvco.xcoili.rcoil[resistance]
set coupling = $&ratio
set inductance = $&lcoil
set series_r = $&rcoil
save v(ip) v(in) v(qp) v(qn)

* run the symmetric QVCO
echo "quadrature_detune: symmetric run"
  tran 5p 16n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran tfirst when vi=0 rise=1 td=12n
  meas tran tlast when vi=0 rise=13 td=12n
  if tlast <= tfirst
    echo "quadrature_detune: ERROR, no oscillation"
    quit 1
  end
  let period = (tlast - tfirst)/12
  let lagsum = 0
  let k = 1
  while k <= 8
    meas tran tik when vi=0 rise=$&k td=12n
    let tstart = tik
    meas tran tqk when vq=0 rise=1 td=$&tstart
    let lag = 360*(tqk - tik)/period
    if lag > 180
      let lag = lag - 360
    end
    let lagsum = lagsum + lag
    let k = k + 1
  end
  let lagavg = lagsum/8
  let freq = 1/period
  set lag_even = $&lagavg
  set freq_even = $&freq

* slow core I by 0.1 %, so that Q runs ahead of its 90 deg
echo "quadrature_detune: core I slowed by 0.1 %"
let cdet = 0.002/((2*3.14159265*$freq_even)^2*$inductance)
set detune_cap = $&cdet
alter @c.xdeti.c1[capacitance] = $detune_cap
  tran 5p 16n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran tfirst when vi=0 rise=1 td=12n
  meas tran tlast when vi=0 rise=13 td=12n
  if tlast <= tfirst
    echo "quadrature_detune: ERROR, no oscillation"
    quit 1
  end
  let period = (tlast - tfirst)/12
  let lagsum = 0
  let k = 1
  while k <= 8
    meas tran tik when vi=0 rise=$&k td=12n
    let tstart = tik
    meas tran tqk when vq=0 rise=1 td=$&tstart
    let lag = 360*(tqk - tik)/period
    if lag > 180
      let lag = lag - 360
    end
    let lagsum = lagsum + lag
    let k = k + 1
  end
  let lagavg = lagsum/8
  let freq = 1/period
  set lag_islow = $&lagavg
  set freq_islow = $&freq

* slow core Q by 0.1 % instead
echo "quadrature_detune: core Q slowed by 0.1 %"
alter @c.xdeti.c1[capacitance] = 1e-21
alter @c.xdetq.c1[capacitance] = $detune_cap
  tran 5p 16n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran tfirst when vi=0 rise=1 td=12n
  meas tran tlast when vi=0 rise=13 td=12n
  if tlast <= tfirst
    echo "quadrature_detune: ERROR, no oscillation"
    quit 1
  end
  let period = (tlast - tfirst)/12
  let lagsum = 0
  let k = 1
  while k <= 8
    meas tran tik when vi=0 rise=$&k td=12n
    let tstart = tik
    meas tran tqk when vq=0 rise=1 td=$&tstart
    let lag = 360*(tqk - tik)/period
    if lag > 180
      let lag = lag - 360
    end
    let lagsum = lagsum + lag
    let k = k + 1
  end
  let lagavg = lagsum/8
  let freq = 1/period
  set lag_qslow = $&lagavg
  set freq_qslow = $&freq

* compare with the expected shift, Q from the coil at the measured frequency
let qtank = 2*3.14159265*$freq_even*$inductance/$series_r
let expected_deg = 180/3.14159265*qtank*0.001/$coupling^2
let freq_ghz = $freq_even/1e9
let lag_symmetric_deg = $lag_even
let shift_i_slow_deg = $lag_islow - $lag_even
let shift_q_slow_deg = $lag_qslow - $lag_even
let detune_error_deg = (abs(shift_i_slow_deg) + abs(shift_q_slow_deg))/2
let coupling_ratio = $coupling
let detune_cap_ff = $detune_cap*1e15
echo "freq_ghz = $&freq_ghz"
echo "coupling_ratio = $&coupling_ratio"
echo "coil_q_at_freq = $&qtank"
echo "detune_cap_ff = $&detune_cap_ff"
echo "lag_symmetric_deg = $&lag_symmetric_deg"
echo "shift_i_slow_deg = $&shift_i_slow_deg"
echo "shift_q_slow_deg = $&shift_q_slow_deg"
echo "detune_error_deg = $&detune_error_deg"
echo "expected_deg = $&expected_deg"
if shift_i_slow_deg >= 0
  echo "quadrature_detune: ERROR, a faster Q core must lag I by less than 90 deg"
  quit 1
end
if shift_q_slow_deg <= 0
  echo "quadrature_detune: ERROR, a slower Q core must lag I by more than 90 deg"
  quit 1
end
echo "quadrature_detune: done"
.endc
.end
