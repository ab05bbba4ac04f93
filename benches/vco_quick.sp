* ostiq QVCO quick check, band 8 at vtune 0.55 V
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_loads.inc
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
alter venb dc = 0
alter vnb0 dc = $supply
alter vnb1 dc = $supply
alter vnb2 dc = $supply
alter vnb3 dc = 0
alter @iki[acmag] = 0

* run the start-up with vtune held
echo "vco_quick: transient to 18 ns"
save v(ip) v(in) v(qp) v(qn) i(vcore)
save v(xqvco.xcorei.gp1) v(xqvco.xcorei.gn1) v(xqvco.xcorei.gpl) v(xqvco.xcorei.gnl)
tran 5p 18n 0 4.348p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* frequency over 12 cycles from 14 ns, once the coupling-gate bias has settled
meas tran tfirst when vi=0 rise=1 td=14n
meas tran tlast when vi=0 rise=13 td=14n
if tlast <= tfirst
  echo "vco_quick: ERROR, no oscillation"
  quit 1
end
let period = (tlast - tfirst)/12
let freq_ghz = 1e-9/period

* lag of Q behind I at the differential crossings, averaged over 8 cycles
let lagsum = 0
let k = 1
while k <= 8
  meas tran tik when vi=0 rise=$&k td=14n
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
let quadrature_error_deg = abs(lag_deg - 90)

* amplitude, gate drive of the two NMOS pairs, core current and start-up
meas tran ampi max vi from=14n to=17n
meas tran ampq max vq from=14n to=17n
let vgate = v(xqvco.xcorei.gp1) - v(xqvco.xcorei.gn1)
let vcouple = v(xqvco.xcorei.gpl) - v(xqvco.xcorei.gnl)
meas tran ampgate max vgate from=14n to=17n
meas tran ampcouple max vcouple from=14n to=17n
let drive_nmos = ampgate/ampi
let drive_coupling = ampcouple/ampq

* lag of the coupling gates behind the Q tank that drives them
meas tran tqdrive when vq=0 rise=1 td=14n
let tstart = tqdrive
meas tran tgate when vcouple=0 rise=1 td=$&tstart
let coupling_lag_deg = 360*(tgate - tqdrive)/period
meas tran icore avg i(vcore) from=14n to=17n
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
