* ostiq QVCO quick check, band 8 at vtune 0.55 V
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_loads.inc
.include benches/qvco_preset.inc
.option method=trap

.control
set num_threads=1
set fail = 0

* set band 8, the kicks for the rotation where qp lags ip, and the AC test current
alter vnb3 dc = 0
alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
alter @ikq[pulse] = [ 0 1m 0.3625n 20p 20p 40p 1 ]
alter @iki[acmag] = 1

* read the core bias point before the kick
echo "vco_quick: operating point"
op
* keep them as variables, since the vectors vanish with the next plot
let gmp = @n.xqvco.xcorei.xmp1.nsg13_lv_pmos[gm]
let gmn = @n.xqvco.xcorei.xmn1.nsg13_lv_nmos[gm]
let gmc = @n.xqvco.xcorei.xmc1.nsg13_lv_nmos[gm]
let gds = @n.xqvco.xcorei.xmp1.nsg13_lv_pmos[gds] + @n.xqvco.xcorei.xmn1.nsg13_lv_nmos[gds] + @n.xqvco.xcorei.xmc1.nsg13_lv_nmos[gds]
let idc = 2*@n.xqvco.xcorei.xmp1.nsg13_lv_pmos[ids]*1e3
let ratio = gmc/(gmp + gmn)
set gm_pmos = $&gmp
set gm_nmos = $&gmn
set gm_coupling = $&gmc
set gds_sum = $&gds
set core_dc = $&idc
set coupling = $&ratio

* hold the AC-coupled biases at the operating point for the start-up probe
foreach core i q
  foreach node vn vb gpl gnl gp1 gn1 vgp vgn
    let value = v(xqvco.xcore{$core}.{$node})
    alterparam preset_{$core}_{$node} = $&value
  end
end

* read the passive tank loss with the bias off, at band 0, 8 and 15
* The bits only open or close bank switches, so the core bias point holds for every band.
echo "vco_quick: tank loss with the bias off"
let vsupply = v(vdd)
set supply = $&vsupply
alter venb dc = $supply
foreach band 0 8 15
  if $band = 0
    alter vnb3 dc = $supply
  end
  if $band = 8
    alter vnb3 dc = 0
  end
  if $band = 15
    alter vnb0 dc = 0
    alter vnb1 dc = 0
    alter vnb2 dc = 0
    alter vnb3 dc = 0
  end
  op
  ac lin 201 3g 5g
  let ztank = v(ip) - v(in)
  let gtank = real(1/ztank)
  let btank = imag(1/ztank)
  meas ac fres when btank=0
  let fresonance = fres
  meas ac gpassive find gtank at=$&fresonance
  set g_passive_$band = $&gpassive
  destroy all
end
destroy all

* start band 8 from the operating point and take the step of each bias node
echo "vco_quick: start-up probe to 2.9 ns"
reset
alter vnb3 dc = 0
alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
alter @ikq[pulse] = [ 0 1m 0.3625n 20p 20p 40p 1 ]
save v(ip) v(in)
foreach core i q
  foreach node vn vb gpl gnl gp1 gn1 vgp vgn
    save v(xqvco.xcore{$core}.{$node})
  end
end
tran 5p 2.9n 0 4.348p
let vi = v(ip) - v(in)
let ta = -1
let tb = -1
meas tran ta when vi=0 rise=1 td=1.8n
meas tran tb when vi=0 rise=3 td=1.8n
if tb <= ta
  echo "vco_quick: ERROR, no oscillation in the start-up probe"
  quit 1
end
foreach core i q
  foreach node vn vb gpl gnl gp1 gn1 vgp vgn
    meas tran started avg v(xqvco.xcore{$core}.{$node}) from=$&ta to=$&tb
    let step = started - v(xqvco.xcore{$core}.{$node})[0]
    let value = v(xqvco.xcore{$core}.{$node})[0] - step
    alterparam preset_{$core}_{$node} = $&value
  end
end
destroy all

* run the start-up from the presets with vtune held
echo "vco_quick: transient to 9.5 ns"
reset
alter vnb3 dc = 0
alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
alter @ikq[pulse] = [ 0 1m 0.3625n 20p 20p 40p 1 ]
save v(ip) v(in) v(qp) v(qn) i(vcore)
save v(xqvco.xcorei.gp1) v(xqvco.xcorei.gn1) v(xqvco.xcorei.gpl) v(xqvco.xcorei.gnl)
foreach core i q
  save v(xqvco.xcore{$core}.vn) v(xqvco.xcore{$core}.vnr) v(xqvco.xcore{$core}.vb) v(xqvco.xcore{$core}.vbr)
end
tran 5p 9.5n 0 4.348p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* frequency over 12 cycles from 5 ns, once the biases have settled
meas tran tfirst when vi=0 rise=1 td=5n
meas tran tlast when vi=0 rise=13 td=5n
if tlast <= tfirst
  echo "vco_quick: ERROR, no oscillation"
  quit 1
end
let period = (tlast - tfirst)/12
let freq_ghz = 1e-9/period

* fail the run unless each bias filter has settled
* No DC current flows into vn or vb, so once settled they sit at the divider taps behind the 100k.
foreach core i q
  foreach node n b
    let across = v(xqvco.xcore{$core}.v{$node}) - v(xqvco.xcore{$core}.v{$node}r)
    meas tran settled avg across from=$&tfirst to=$&tlast
    let offset = abs(settled)
    if offset > 2m
      echo "vco_quick: ERROR, v$node of core $core is $&offset V off its divider tap"
      quit 1
    end
  end
end

* lag of Q behind I at the differential crossings, averaged over 8 cycles from 5 ns and from 7 ns
* The error is the worse of the two windows, so that a lag still drifting in either counts. A
* reversed coupling leaves the lag wandering through -90 and 180 deg.
foreach from 5n 7n
  let lagsum = 0
  let k = 1
  while k <= 8
    meas tran tik when vi=0 rise=$&k td=$from
    let tstart = tik
    meas tran tqk when vq=0 rise=1 td=$&tstart
    let lag = 360*(tqk - tik)/period
    if lag > 180
      let lag = lag - 360
    end
    let lagsum = lagsum + lag
    let k = k + 1
  end
  let lag_deg = lagsum/8
  echo "vco_quick: lag $&lag_deg deg from $from"
  if $from = 5n
    let lag_first = lag_deg
  end
end
let lag_drift = abs(lag_deg - lag_first)
echo "vco_quick: lag moved $&lag_drift deg between 5 ns and 7 ns"
let error_first = abs(lag_first - 90)
let quadrature_error_deg = abs(lag_deg - 90)
if error_first > quadrature_error_deg
  let quadrature_error_deg = error_first
end

* amplitude, gate drive of the two NMOS pairs, core current and start-up
meas tran ampi max vi from=5n to=8n
meas tran ampq max vq from=5n to=8n
let vgate = v(xqvco.xcorei.gp1) - v(xqvco.xcorei.gn1)
let vcouple = v(xqvco.xcorei.gpl) - v(xqvco.xcorei.gnl)
meas tran ampgate max vgate from=5n to=8n
meas tran ampcouple max vcouple from=5n to=8n
let drive_nmos = ampgate/ampi
let drive_coupling = ampcouple/ampq

* lag of the coupling gates behind the Q tank that drives them
meas tran tqdrive when vq=0 rise=1 td=5n
let tstart = tqdrive
meas tran tgate when vcouple=0 rise=1 td=$&tstart
let coupling_lag_deg = 360*(tgate - tqdrive)/period
meas tran icore avg i(vcore) from=5n to=8n
let core_ma = -icore/2*1e3
let threshold = 0.9*ampi
meas tran tup when vi=$&threshold rise=1
let startup_ns = (tup - 0.3e-9)*1e9

* small-signal loop gain of core I, with the NMOS gate drives scaled by their coupling networks
* and the passive tank loss plus the device output conductance
let gneg_core = ($gm_pmos + drive_nmos*$gm_nmos)/2
let gneg = gneg_core + drive_coupling*$gm_coupling/2
let gloss = $g_passive_8 + $gds_sum/2
let rp_passive = 1/$g_passive_8
let loop_gain = gneg/gloss
let loop_gain_band0 = gneg/($g_passive_0 + $gds_sum/2)
let loop_gain_band15 = gneg/($g_passive_15 + $gds_sum/2)
let loop_gain_core = gneg_core/gloss
let core_ma_dc = $core_dc
let coupling_ratio = $coupling

if ampi < 0.2
  echo "vco_quick: ERROR, amplitude below 0.2 V"
  set fail = 1
end
if $fail = 1
  quit 1
end
echo "freq_ghz = $&freq_ghz"
echo "lag_deg = $&lag_deg"
echo "quadrature_error_deg = $&quadrature_error_deg"
echo "amplitude_v = $&ampi"
echo "core_ma = $&core_ma"
echo "core_ma_dc = $&core_ma_dc"
echo "startup_ns = $&startup_ns"
echo "coupling_ratio = $&coupling_ratio"
echo "loop_gain = $&loop_gain"
echo "loop_gain_band0 = $&loop_gain_band0"
echo "loop_gain_band15 = $&loop_gain_band15"
echo "loop_gain_core = $&loop_gain_core"
echo "tank_rp_ohm = $&rp_passive"
echo "drive_nmos = $&drive_nmos"
echo "drive_coupling = $&drive_coupling"
echo "coupling_lag_deg = $&coupling_lag_deg"
echo "vco_quick: done"
.endc
.end
