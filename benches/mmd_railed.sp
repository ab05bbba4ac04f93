* ostiq divider chain at one set frequency, word steps late in the cycle
* KLU, since the sparse solver lost the transient operating point at ss and -40 C with the
* redrawn prescaler.
.option method=trap klu
.param fin=4.8e9 ta=1 tb=2 tc=3

* carry the input frequency into the control section, in GHz
vfin fsense 0 {fin/1e9}
rfin fsense 0 1k

* feed the supplies, prescaler and MMD on their own sources for their currents
vdd vdd 0 {vdd}
vpre vddpre 0 {vdd}
vmmd vddmmd 0 {vdd}
vtap vddtap 0 {vdd}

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

* step the word through kit buffers
* It starts at 15, goes to 7 three VCO periods before a div edge, to 8 three
* periods after one (the latch is closed then) and to 14 three periods before one.
vb0 b0 0 pwl(0 {vdd} {tb} {vdd} {tb+40p} 0)
vb1 b1 0 pwl(0 {vdd} {tb} {vdd} {tb+40p} 0 {tc} 0 {tc+40p} {vdd})
vb2 b2 0 pwl(0 {vdd} {tb} {vdd} {tb+40p} 0 {tc} 0 {tc+40p} {vdd})
vb3 b3 0 pwl(0 {vdd} {ta} {vdd} {ta+40p} 0 {tb} 0 {tb+40p} {vdd})
xbb0 p0 b0 vdd 0 sg13g2_buf_1
xbb1 p1 b1 vdd 0 sg13g2_buf_1
xbb2 p2 b2 vdd 0 sg13g2_buf_1
xbb3 p3 b3 vdd 0 sg13g2_buf_1
xw_p0 p0 0 cparasitic c=20f
xw_p1 p1 0 cparasitic c=20f
xw_p2 p2 0 cparasitic c=20f
xw_p3 p3 0 cparasitic c=20f

* connect the divider with its routes between prescaler and MMD
xpre inp inn p0r mod out ipre vddpre 0 prescaler
xmmd out p0 p1 p2 p3 mod p0r div vddmmd 0 mmd
xw_out out 0 cparasitic c=15f
xw_mod mod 0 cparasitic c=15f ; as the top, since the dummy prescaler has its own tie
xw_p0r p0r 0 cparasitic c=15f ; as the top

* load div with a PFD clock pin and its route
xpfd q qn div vdd vdd vdd 0 sg13g2_dfrbp_1
xw_div div 0 cparasitic c=30f

* start from q1 = q2 = 0 with the clock high
* The operating point does not converge with the CML latches balanced and the
* prescaler output at mid-rail in front of the TSPC cells, so both get a state.
.ic v(xpre.ckp)={vdd-0.1} v(xpre.ckn)={vdd-0.5} v(xpre.nb)={vdd}
.ic v(xpre.q1p)={vdd-0.5} v(xpre.q1n)={vdd} v(xpre.q2p)={vdd-0.5} v(xpre.q2n)={vdd}
.ic v(xpre.m1p)={vdd} v(xpre.m1n)={vdd-0.5} v(xpre.m2p)={vdd-0.5} v(xpre.m2n)={vdd}
.ic v(xmmd.mod2)=0 v(xmmd.xc1.q2b)={vdd} v(xmmd.xc2.q2b)={vdd} v(xmmd.xc3.q2b)={vdd}

.control
set num_threads=1
set nerr = 0
set ncyc = 0

* find the first division edge with the word held at 15
echo "mmd_railed: finding the first division edge"
let fghz = @vfin[dc]
set fin = "$&fghz"
let tin = 1e-9/$fin
let tstep = tin/50
tran $&tstep 17n 0 $&tstep
let tin = 1e-9/$fin
let tstep = tin/50
let half = vecmax(v(vdd))/2
let e0 = -1
meas tran e0 when v(div)=$&half rise=1 from=8n
if e0 < 0
  echo "mmd_railed: ERROR, no division edge at $fin GHz"
  quit 1
end

* place the word steps relative to that edge, as mmd_quick does
let sa = e0 + 59*tin
let sb = e0 + 88*tin
let sc = e0 + 129*tin
let stop = e0 + 192*tin + 1e-9
echo "mmd_railed: word steps and 7 division cycles at $fin GHz"
alterparam ta = $&sa
alterparam tb = $&sb
alterparam tc = $&sc
reset
tran $&tstep $&stop 0 $&tstep

* find the same first edge again, the start is the same
let tin = 1e-9/$fin
let half = vecmax(v(vdd))/2
let e0 = -1
meas tran e0 when v(div)=$&half rise=1 from=8n
if e0 < 0
  echo "mmd_railed: ERROR, no division edge in the second run"
  quit 1
end
let sa = e0 + 59*tin
let sb = e0 + 88*tin
let sc = e0 + 129*tin

* count VCO periods in each division cycle
let ek = e0
let k = 1
dowhile k <= 7
  let from = ek + 10*tin
  let enext = -1
  meas tran enext when v(div)=$&half rise=1 from=$&from
  if enext < 0
    echo "mmd_railed: ERROR, division edge missing"
    quit 1
  end
  let count = floor((enext - ek)/tin + 0.5)
  let word = 15
  if ek > sa
    let word = 7
  end
  if ek > sb
    let word = 8
  end
  if ek > sc
    let word = 14
  end
  let want = 16 + word
  echo "mmd_railed: cycle $&k, word $&word, counted $&count, expected $&want"
  if count <> want
    let nerr = $nerr + 1
    set nerr = "$&nerr"
  end
  let ncyc = $ncyc + 1
  set ncyc = "$&ncyc"
  let ek = enext
  let k = k + 1
end

echo "mmd_railed: done"
echo "chain_ghz = $fin"
echo "chain_count_errors = $nerr"
echo "chain_cycles = $ncyc"
.endc
.end
