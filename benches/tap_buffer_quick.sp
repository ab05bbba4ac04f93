* ostiq tap buffer quick check, 4.5 GHz tank swing into a prescaler
.option method=trap

* supplies, the tap buffer on its own source for its current
vdd vdd 0 {vdd}
vtap vddtap 0 {vdd}

* bias block, enabled through a kit inverter
venb enb 0 0
xen en enb vdd 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias
xicp icp icp 0 0 sg13_lv_nmos w=2u l=1u                 ; pump input stand-in
xivco0 ivco0 ivco0 0 0 sg13_lv_nmos w=8u l=0.5u ng=4    ; VCO core diodes
xivco1 ivco1 ivco1 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xipre1 ipre1 ipre1 0 0 sg13_lv_nmos w=2u l=0.26u        ; dummy prescaler diode
xitap1 itap1 itap1 0 0 sg13_lv_nmos w=2u l=0.5u         ; second tap buffer diode
xibuf0 ibuf0 ibuf0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2    ; output buffer diodes
xibuf1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xibuf2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xibuf3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xwitap0 itap0 0 cparasitic c=30f
xwipre0 ipre0 0 cparasitic c=30f

* tank-like drive, 0.8 V differential peak around 0.6 V through 200 ohm a side
vsp sp 0 sin(0.6 0.4 4.5g 0 0 0)
vsn sn 0 sin(0.6 0.4 4.5g 0 0 180)
rsp sp inp 200
rsn sn inn 200
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f

* buffer under test and its prescaler, held at divide by 2
xtap inp inn outp outn itap0 vddtap 0 tap_buffer
xwop outp 0 cparasitic c=15f
xwon outn 0 cparasitic c=15f
vctl ctlb 0 {vdd}
xp0 p0 ctlb vdd 0 sg13g2_inv_1
xmod mod ctlb vdd 0 sg13g2_inv_1
xpre outp outn p0 mod pre ipre0 vdd 0 prescaler
xmmd preb pre vdd 0 sg13g2_inv_1                        ; MMD input stand-in
xwpre pre 0 cparasitic c=15f

.control
set num_threads=1
echo "tap_buffer_quick: transient to 16 ns"
save v(inp) v(inn) v(outp) v(outn) v(pre) i(vtap)
tran 2p 16n 0 2p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* swing and gain over the last 4 ns
meas tran inmax max vin from=12n to=16n
meas tran inmin min vin from=12n to=16n
meas tran outmax max vout from=12n to=16n
meas tran outmin min vout from=12n to=16n
meas tran opmax max v(outp) from=12n to=16n
meas tran opmin min v(outp) from=12n to=16n
meas tran outcm avg v(outp) from=12n to=16n
meas tran itap avg i(vtap) from=12n to=16n
let gain = (outmax - outmin)/(inmax - inmin)
let swing_diff_mv = (outmax - outmin)*1e3
let swing_single_mv = (opmax - opmin)*1e3
let out_cm_v = outcm
let current_ma = -itap*1e3

* the prescaler output must run at half the input
meas tran tp1 when v(pre)=0.6 rise=1 td=12n
meas tran tp2 when v(pre)=0.6 rise=7 td=12n
let prescaler_ghz = 6/(tp2 - tp1)/1e9
if prescaler_ghz < 2.2
  echo "tap_buffer_quick: ERROR, prescaler does not divide by 2"
  quit 1
end
if prescaler_ghz > 2.3
  echo "tap_buffer_quick: ERROR, prescaler does not divide by 2"
  quit 1
end
echo "gain = $&gain"
echo "swing_diff_mv = $&swing_diff_mv"
echo "swing_single_mv = $&swing_single_mv"
echo "out_cm_v = $&out_cm_v"
echo "current_ma = $&current_ma"
echo "prescaler_ghz = $&prescaler_ghz"
echo "tap_buffer_quick: done"
.endc
.end
