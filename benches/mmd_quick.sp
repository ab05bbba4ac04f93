* ostiq feedback divider quick check, word steps late in the cycle
* KLU: with the redrawn prescaler the slow and cold crossing's operating point failed under
* the default Sparse solver and solves under KLU (Design failures).
.option method=trap klu
.param fin=4.08e9 ta=1 tb=2 tc=3
.csparam vddc = {vdd}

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
* Both sines start at their mean, so the operating point charges the coupling caps as in
* a running divider and the first division edge after 3 ns is settled.
vsp sp 0 sin(0.6 0.25 {fin} 0 0 0)
vsn sn 0 sin(0.6 0.25 {fin} 0 0 180)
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
* The times here lie beyond the run and are replaced once the first edge is known.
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

* keep only the traces that the measurements read
.save v(vdd) v(div) v(out) v(xmmd.f1) v(xmmd.f2) v(inp) v(inn) i(vpre) i(vmmd)
.save v(xpre.m1p) v(xpre.m1n) v(xpre.ckp) v(xpre.ckn)

.control
set num_threads=1
* The third frequency is the top band's with vctrl at vdd at slow (4.36 GHz) plus 5 %.
* Vectors live in the plot of the run that made them, so each run recomputes
* what it needs and the totals are kept in shell variables.
set nerr = 0
set ncyc = 0

foreach f 3.92e9 4.08e9 4.58e9
  echo "mmd_quick: $f Hz, running to the first division edge after 3 ns"
  alterparam fin = $f
  reset
  let tin = 1/$f
  let tstep = tin/50
  let tlimit = 3n + 200*tin + 2n
  let half = vddc/2

  * pause at the first division edge after 3 ns
  * The word steps are placed from that edge in the same run, which then resumes, so the
  * start-up is simulated once a frequency.
  stop when time > 3n
  tran $&tstep $&tlimit 0 $&tstep
  delete all
  stop when v(div) < $&half
  resume
  delete all
  stop when v(div) > $&half
  resume
  delete all
  let tin = 1/$f
  let half = vddc/2
  let e0 = -1
  meas tran e0 when v(div)=$&half rise=1 from=3n
  if e0 < 0
    echo "mmd_quick: ERROR, no division edge at $f Hz"
    quit 1
  end

  * place the word steps relative to that edge
  let sa = e0 + 28*tin
  let sb = e0 + 57*tin
  let sc = e0 + 98*tin
  let sa2 = sa + 40p
  let sb2 = sb + 40p
  let sc2 = sc + 40p
  let tend = e0 + 131*tin + 1n
  alter @vb0[pwl] = [ 0 $&vddc $&sb $&vddc $&sb2 0 ]
  alter @vb1[pwl] = [ 0 $&vddc $&sb $&vddc $&sb2 0 $&sc 0 $&sc2 $&vddc ]
  alter @vb2[pwl] = [ 0 $&vddc $&sb $&vddc $&sb2 0 $&sc 0 $&sc2 $&vddc ]
  alter @vb3[pwl] = [ 0 $&vddc $&sa $&vddc $&sa2 0 $&sb 0 $&sb2 $&vddc ]
  echo "mmd_quick: $f Hz, word steps and 5 division cycles"
  stop when time > $&tend
  resume
  delete all
  let tin = 1/$f
  let half = vddc/2
  let tlast = time[length(time) - 1]
  if tlast < tend
    echo "mmd_quick: ERROR, transient stopped early at $f Hz"
    quit 1
  end

  * count VCO periods in each division cycle
  * The input is a fixed sine, so a cycle holds its length over one input period.
  let ek = e0
  let k = 1
  dowhile k <= 5
    let from = ek + 10*tin
    let enext = -1
    meas tran enext when v(div)=$&half rise=1 from=$&from
    if enext < 0
      echo "mmd_quick: ERROR, division edge missing at $f Hz"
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
    echo "mmd_quick: cycle $&k, word $&word, counted $&count, expected $&want"
    if count <> want
      let nerr = $nerr + 1
      set nerr = "$&nerr"
    end
    let ncyc = $ncyc + 1
    set ncyc = "$&ncyc"
    let ek = enext
    let k = k + 1
  end

  * trace the delay from the input edge to div, stage by stage
  let tdiv = ek
  let t5 = -1
  let t4 = -1
  let t3 = -1
  let t2 = -1
  let t1 = -1
  let t0 = -1
  meas tran t5 when v(xmmd.f2)=$&half rise=last to=$&tdiv
  meas tran t4 when v(xmmd.f1)=$&half rise=last to=$&t5
  meas tran t3 when v(out)=$&half rise=last to=$&t4
  let vm1 = v(xpre.m1p) - v(xpre.m1n)
  let vck = v(xpre.ckp) - v(xpre.ckn)
  let vin = v(inp) - v(inn)
  meas tran t2 when vm1=0 fall=last to=$&t3
  meas tran t1 when vck=0 rise=last to=$&t2
  meas tran t0 when vin=0 rise=last to=$&t1
  if t0 < 0
    echo "mmd_quick: ERROR, delay measurement failed at $f Hz"
    quit 1
  end
  let delay = (tdiv - t0)*1e12

  * average the supply currents over the measured cycles
  let ipa = 0
  let ima = 0
  meas tran ipa avg i(vpre) from=$&e0 to=$&tdiv
  meas tran ima avg i(vmmd) from=$&e0 to=$&tdiv
  let ipre_ma = -ipa*1e3
  let immd_ma = -ima*1e3
  if $f < 4e9
    set delay392 = "$&delay"
    set immd392 = "$&immd_ma"
  end
  if $f > 4e9
    if $f < 4.5e9
      set delay408 = "$&delay"
      set immd408 = "$&immd_ma"
      set ipre408 = "$&ipre_ma"
    else
      set delay458 = "$&delay"
    end
  end
end

echo "mmd_quick: done"
echo "mmd_count_errors = $nerr"
echo "mmd_cycles = $ncyc"
echo "mmd_delay_392_ps = $delay392"
echo "mmd_delay_408_ps = $delay408"
echo "mmd_delay_458_ps = $delay458"
echo "mmd_current_392_ma = $immd392"
echo "mmd_current_408_ma = $immd408"
echo "prescaler_current_408_ma = $ipre408"
.endc
.end
