* ostiq prescaler quick check, divide by 2 and by 3 at 4.5 GHz
* KLU: with the redrawn prescaler the slow and cold crossing's operating point failed under
* the default Sparse solver and solves under KLU (Design failures).
.option method=trap klu
.param fin=4.5e9

* feed the supplies, the prescaler on its own source for its current
vdd vdd 0 {vdd}
vpre vddpre 0 {vdd}
vtap vddtap 0 {vdd}
vmmd vddmmd 0 {vdd}

* enable the bias block through a kit inverter, unused outputs into diodes
venb enb 0 0
xen en enb vdd 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre itap1 itap itap2 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias
xd_icp icp icp 0 0 sg13_lv_nmos w=2u l=1u
xd_ivco0 ivco0 ivco0 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xd_ivco1 ivco1 ivco1 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xd_ipre1 itap1 itap1 0 0 sg13_lv_nmos w=4u l=0.26u
xd_itap1 itap2 itap2 0 0 sg13_lv_nmos w=2u l=0.5u
xd_ibuf0 ibuf0 ibuf0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_ibuf3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xw_ipre ipre 0 cparasitic c=30f
xw_itap itap 0 cparasitic c=30f

* drive the tap buffer like a tank, 0.5 V differential peak through 200 ohm a side
vsp sp 0 sin(0.6 0.25 {fin} 0 0 90)
vsn sn 0 sin(0.6 0.25 {fin} 0 0 270)
rsp sp tkp 200
rsn sn tkn 200
xw_tkp tkp 0 cparasitic c=20f
xw_tkn tkn 0 cparasitic c=20f
xtap tkp tkn inp inn itap vddtap 0 tap_buffer
xw_inp inp 0 cparasitic c=15f
xw_inn inn 0 cparasitic c=15f

* hold mod high and raise p0 at 16 ns, both through kit buffers
vp0 p0s 0 pwl(0 0 16n 0 16.04n {vdd})
vmod mods 0 {vdd}
xbp0 p0 p0s vdd 0 sg13g2_buf_2
xbmod mod mods vdd 0 sg13g2_buf_2
xw_p0 p0 0 cparasitic c=20f
xw_mod mod 0 cparasitic c=20f

* load the prescaler with the MMD through its route
xpre inp inn p0 mod out ipre vddpre 0 prescaler
xw_out out 0 cparasitic c=15f
xmmd out vddmmd vddmmd vddmmd vddmmd mload p0load div vddmmd 0 mmd
xw_mload mload 0 cparasitic c=20f
xw_p0load p0load 0 cparasitic c=20f
xw_div div 0 cparasitic c=20f

* start from q1 = q2 = 0 with the clock high
* The operating point does not converge with the CML latches balanced and the
* prescaler output at mid-rail in front of the TSPC cells, so both get a state.
.ic v(xpre.ckp)={vdd-0.1} v(xpre.ckn)={vdd-0.5} v(xpre.nb)={vdd}
.ic v(xpre.q1p)={vdd-0.5} v(xpre.q1n)={vdd} v(xpre.q2p)={vdd-0.5} v(xpre.q2n)={vdd}
.ic v(xpre.m1p)={vdd} v(xpre.m1n)={vdd-0.5} v(xpre.m2p)={vdd-0.5} v(xpre.m2n)={vdd}
.ic v(xmmd.mod2)=0 v(xmmd.xc1.q2b)={vdd} v(xmmd.xc2.q2b)={vdd} v(xmmd.xc3.q2b)={vdd}

.control
set num_threads=1
echo "prescaler_quick: transient to 28 ns, divide by 2 before 16 ns and by 3 after"
let tstep = 1/4.5e9/50
tran $&tstep 28n 0 $&tstep
let half = vecmax(v(vdd))/2
let tin = 1/4.5e9

* collect 12 output edges from 10 ns (divide by 2) and from 19 ns (divide by 3)
let nedge = 12
let t2 = vector(nedge)
let t3 = vector(nedge)
let k = 0
dowhile k < nedge
  let kk = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&half rise=$&kk from=10n
  meas tran tb when v(out)=$&half rise=$&kk from=19n
  if ta < 0
    echo "prescaler_quick: ERROR, output edge $&kk missing at divide by 2"
    quit 1
  end
  if tb < 0
    echo "prescaler_quick: ERROR, output edge $&kk missing at divide by 3"
    quit 1
  end
  let t2[k] = ta
  let t3[k] = tb
  let k = k + 1
end
echo "prescaler_quick: 12 edges found in each mode"

* check that every period is two or three input periods
let p2 = (t2[1,nedge-1] - t2[0,nedge-2])/tin
let p3 = (t3[1,nedge-1] - t3[0,nedge-2])/tin
let prescaler_div2_ok = 1
let prescaler_div3_ok = 1
if vecmax(abs(p2 - 2)) > 0.05
  let prescaler_div2_ok = 0
end
if vecmax(abs(p3 - 3)) > 0.05
  let prescaler_div3_ok = 0
end
let prescaler_div2_ghz = (nedge - 1)/(t2[nedge-1] - t2[0])/1e9
let prescaler_div3_ghz = (nedge - 1)/(t3[nedge-1] - t3[0])/1e9

* average the current over whole output cycles in each mode
let ia = 0
let ib = 0
let w2a = t2[0]
let w2b = t2[nedge-1]
let w3a = t3[0]
let w3b = t3[nedge-1]
meas tran ia avg i(vpre) from=$&w2a to=$&w2b
meas tran ib avg i(vpre) from=$&w3a to=$&w3b
let prescaler_div2_ma = -ia*1e3
let prescaler_div3_ma = -ib*1e3
if prescaler_div2_ma < 0.1
  echo "prescaler_quick: ERROR, current measurement failed"
  quit 1
end
if prescaler_div3_ma < 0.1
  echo "prescaler_quick: ERROR, current measurement failed"
  quit 1
end

echo "prescaler_quick: done"
echo "prescaler_div2_ghz = $&prescaler_div2_ghz"
echo "prescaler_div3_ghz = $&prescaler_div3_ghz"
echo "prescaler_div2_ok = $&prescaler_div2_ok"
echo "prescaler_div3_ok = $&prescaler_div3_ok"
echo "prescaler_div2_ma = $&prescaler_div2_ma"
echo "prescaler_div3_ma = $&prescaler_div3_ma"
.endc
.end
