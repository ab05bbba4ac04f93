* ostiq divider chain on a modelled supply rail, one input frequency
.include ${header}
.include ${netlist}
.include ${kit}
.option method=trap klu
* From a failed direct solve go straight to source stepping, as the prescaler bench does: on the
* prescaler drawn with doubled cuts, gmin stepping met a singular matrix in this deck's operating
* point, which voids the run, while source stepping solved it (Design failures, note 93).
.option gminsteps=0
.param fin=${freq} drive=${drive}

* keep the bias, tap buffer, word logic and div loads on the ideal supply
vdd vdd 0 {vdd}

* feed the divider through its bond wires and package leads, off chip
* 1 nH and 0.1 ohm each way: a 1 mm bond wire and a short package lead. The divider is
* assumed to have its own supply and ground pads, shared by the prescaler and the MMD.
vpad pad 0 {vdd}
lbond_vdd pad dvdd_l 1n
rbond_vdd dvdd_l dvdd 0.1
lbond_vss dvss dvss_l 1n
rbond_vss dvss_l 0 0.1

* route the pads to the prescaler and put its decoupling beside it
* 0.5 ohm each way is 200 um of a 10 um TopMetal1 strap (20 squares at 18 mohm, 0.36 ohm) and
* the via stack down to the block's rails. Four 40 um MIM squares, about 9.6 pF, are placed
* beside the block, which covers 88 by 47 um.
xr_pre_vdd dvdd pvdd Rparasitic r=0.5
xr_pre_vss pvss dvss Rparasitic r=0.5
xc_pre1 pvdd pvss cap_cmim w=40u l=40u
xc_pre2 pvdd pvss cap_cmim w=40u l=40u
xc_pre3 pvdd pvss cap_cmim w=40u l=40u
xc_pre4 pvdd pvss cap_cmim w=40u l=40u

* route the pads to the MMD on a narrower strap, with its own decoupling
* 1 ohm each way is 250 um of a 5 um TopMetal1 strap (0.9 ohm) and the kit cells' Metal1
* rails. Two 40 um MIM squares give about 4.8 pF, since the TSPC cells draw their charge in
* short spikes at each prescaler edge.
xr_mmd_vdd dvdd mvdd Rparasitic r=1
xr_mmd_vss mvss dvss Rparasitic r=1
xc_mmd1 mvdd mvss cap_cmim w=40u l=40u
xc_mmd2 mvdd mvss cap_cmim w=40u l=40u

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
xw_ipre ipre 0 cparasitic c=${ipre_wire}
xw_itap itap 0 cparasitic c=30f

* drive the tap buffer from a tank model at the railed oscillator's swing
* The source's peak is set by the bench so that the differential peak at tkp, tkn equals
* the tank's own, which the railed oscillator run measures at this corner.
vsp sp 0 sin(0.6 {drive/2} {fin} 0 0 90)
vsn sn 0 sin(0.6 {drive/2} {fin} 0 0 270)
rsp sp tkp 200
rsn sn tkn 200
xw_tkp tkp 0 cparasitic c=20f
xw_tkn tkn 0 cparasitic c=20f
xtap tkp tkn inp inn itap vdd 0 tap_buffer
xw_inp inp 0 cparasitic c=${tap_wire}
xw_inn inn 0 cparasitic c=${tap_wire}

* close the modulus loop on the modelled rails
xpre inp inn p0r mod out ipre pvdd pvss prescaler
xmmd out p0 p1 p2 p3 mod p0r div mvdd mvss mmd
xw_out out 0 cparasitic c=${out_wire}
xw_mod mod 0 cparasitic c=${mod_wire}
xw_p0r p0r 0 cparasitic c=${p0_wire}
xw_div div 0 cparasitic c=${div_wire}

* count the word through 15, 7, 8 and 14 on div, as the logic does
* Two kit flops form a Johnson counter on div and two NAND gates decode its states into
* the four bits. The flops also load div as the PFD and the logic would.
vclr clr 0 pwl(0 0 ${t_reset} 0 ${t_reset_up} {vdd})
xja ja jan div jbn clr vdd 0 sg13g2_dfrbp_1
xjb jb jbn div ja clr vdd 0 sg13g2_dfrbp_1
xdec_a deca ja jb vdd 0 sg13g2_nand2_1
xdec_b decb ja jbn vdd 0 sg13g2_nand2_1
xbit0 p0 jbn vdd 0 sg13g2_buf_1
xbit1 p1 deca vdd 0 sg13g2_buf_1
xbit2 p2 deca vdd 0 sg13g2_buf_1
xbit3 p3 decb vdd 0 sg13g2_buf_1
xw_p0 p0 0 cparasitic c=20f
xw_p1 p1 0 cparasitic c=20f
xw_p2 p2 0 cparasitic c=20f
xw_p3 p3 0 cparasitic c=20f

* set the latches to q1 = q2 = 0 with the clock high
* The operating point does not converge with the CML latches balanced and the converter at
* mid-rail in front of the TSPC cells.
.ic v(xpre.ckp)={vdd-0.1} v(xpre.ckn)={vdd-0.5} v(xpre.nb)={vdd}
.ic v(xpre.q1p)={vdd-0.5} v(xpre.q1n)={vdd} v(xpre.q2p)={vdd-0.5} v(xpre.q2n)={vdd}
.ic v(xpre.m1p)={vdd} v(xpre.m1n)={vdd-0.5} v(xpre.m2p)={vdd-0.5} v(xpre.m2n)={vdd}
.ic v(xmmd.mod2)=0 v(xmmd.xc1.q2b)={vdd} v(xmmd.xc2.q2b)={vdd} v(xmmd.xc3.q2b)={vdd}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tstep}
let half = vecmax(v(vdd))/2
echo "half = $$&half"

* measure the drive and both rails over the judged window
let swing = v(tkp) - v(tkn)
let prail = v(pvdd) - v(pvss)
let mrail = v(mvdd) - v(mvss)
meas tran drive_swing_v max swing from=${window_from} to=${window_to}
meas tran prescaler_rail_avg avg prail from=${window_from} to=${window_to}
meas tran prescaler_rail_min min prail from=${window_from} to=${window_to}
meas tran mmd_rail_avg avg mrail from=${window_from} to=${window_to}
meas tran mmd_rail_min min mrail from=${window_from} to=${window_to}
let idiv = -1e3*i(vpad)
meas tran divider_ma avg idiv from=${window_from} to=${window_to}
wrdata ${name}.txt v(div) v(p0) v(p1) v(p2) v(p3) i(vpad)
.endc
.end
