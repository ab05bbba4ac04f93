* ostiq model bench, divider delay for each word
.include ${header}
.include ${netlist}
.include ${kit}
.option method=trap klu

* supplies
vdd vdd 0 {vdd}

* bias block, enabled through a kit inverter, unused outputs into diodes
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
vsp sp 0 sin(0.6 0.25 ${freq} 0 0 90)
vsn sn 0 sin(0.6 0.25 ${freq} 0 0 270)
rsp sp tkp 200
rsn sn tkn 200
xw_tkp tkp 0 cparasitic c=20f
xw_tkn tkn 0 cparasitic c=20f
xtap tkp tkn inp inn itap vdd 0 tap_buffer
xw_inp inp 0 cparasitic c=15f
xw_inn inn 0 cparasitic c=15f

* step the word through kit buffers
vb0 b0 0 pwl(${bit0})
vb1 b1 0 pwl(${bit1})
vb2 b2 0 pwl(${bit2})
vb3 b3 0 pwl(${bit3})
xbb0 p0 b0 vdd 0 sg13g2_buf_1
xbb1 p1 b1 vdd 0 sg13g2_buf_1
xbb2 p2 b2 vdd 0 sg13g2_buf_1
xbb3 p3 b3 vdd 0 sg13g2_buf_1
xw_p0 p0 0 cparasitic c=20f
xw_p1 p1 0 cparasitic c=20f
xw_p2 p2 0 cparasitic c=20f
xw_p3 p3 0 cparasitic c=20f

* divider with its routes between prescaler and MMD
xpre inp inn p0r mod out ipre vdd 0 prescaler
xmmd out p0 p1 p2 p3 mod p0r div vdd 0 mmd
xw_out out 0 cparasitic c=15f
xw_mod mod 0 cparasitic c=25f
xw_p0r p0r 0 cparasitic c=25f

* load div with the PFD clock pin, the logic and the route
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
tran 5p ${stop} 0 ${tmax}
wrdata divider.txt v(tkp) v(tkn) v(out) v(div)
.endc
.end
