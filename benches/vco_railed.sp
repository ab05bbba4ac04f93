* ostiq QVCO at its highest frequency, band 15 with vtune at vdd
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_loads.inc
.option method=trap

.control
set num_threads=1

* open every bank switch and start the rotation where qp lags ip
alter vnb0 dc = 0
alter vnb1 dc = 0
alter vnb2 dc = 0
alter vnb3 dc = 0
alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
alter @ikq[pulse] = [ 0 1m 0.3625n 20p 20p 40p 1 ]

* rail vtune at the supply
echo "vco_railed: operating point"
op
let vsupply = v(vdd)
set supply = "$&vsupply"
alter @vtune[pwl] = [ 0 $supply ]

echo "vco_railed: transient to 18 ns"
save v(ip) v(in) v(vtune)
tran 5p 18n 0 4.348p
let vi = v(ip) - v(in)

* frequency over 12 cycles from 14 ns, and over the 6 before and after 15.5 ns
meas tran tfirst when vi=0 rise=1 td=14n
meas tran tlast when vi=0 rise=13 td=14n
meas tran tmid when vi=0 rise=7 td=14n
if tlast <= tfirst
  echo "vco_railed: ERROR, no oscillation"
  quit 1
end
let freq_ghz = 12e-9/(tlast - tfirst)
let early = 6/(tmid - tfirst)
let late = 6/(tlast - tmid)
let drift_mhz_per_ns = (late - early)/1e6/((tlast - tfirst)/2*1e9)
meas tran amplitude_v max vi from=14n to=17n
meas tran vtune_v avg v(vtune) from=14n to=17n
if amplitude_v < 0.2
  echo "vco_railed: ERROR, amplitude below 0.2 V"
  quit 1
end
echo "freq_ghz = $&freq_ghz"
echo "drift_mhz_per_ns = $&drift_mhz_per_ns"
echo "amplitude_v = $&amplitude_v"
echo "vtune_v = $&vtune_v"
echo "vco_railed: done"
.endc
.end
