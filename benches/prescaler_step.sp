* ostiq divider chain at one input frequency, modulus loop closed through the MMD
* Filled in by benches/prescaler.py: the input frequency, the times, which are counted in input
* cycles so that every step runs the same number of them, and the divider's starting state.
.include ${header}
.include ${netlist}
.include ${fixtures}
.include ${kit}
.option method=trap klu
* From a failed direct solve go straight to source stepping: with the prescaler's cuts doubled,
* gmin stepping met a singular matrix in the preset's operating point at fast, which voids the
* run, while source stepping solved it (Design failures, note 93).
.option gminsteps=0
.param fin=${freq}

* feed the supplies, the prescaler on its own source for its current
vdd vdd 0 {vdd}
vpre vddpre 0 {vdd}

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

* drive the tap buffer like a tank, 0.5 V differential peak through 200 ohm a side
* The drive starts at its mean, so the operating point charges the coupling caps of the tap
* buffer and the prescaler to their driven mean and the chain counts right from the first cycles.
vsp sp 0 sin(0.6 0.25 {fin} 0 0 0)
vsn sn 0 sin(0.6 0.25 {fin} 0 0 180)
rsp sp tkp 200
rsn sn tkn 200
xw_tkp tkp 0 cparasitic c=20f
xw_tkn tkn 0 cparasitic c=20f
xtap tkp tkn inp inn itap vdd 0 tap_buffer
xw_inp inp 0 cparasitic c=${tap_wire}
xw_inn inn 0 cparasitic c=${tap_wire}

* close the modulus loop as the top does
xpre inp inn p0r mod out ipre vddpre 0 prescaler
xmmd out p0 p1 p2 p3 mod p0r div vdd 0 mmd
xw_out out 0 cparasitic c=${out_wire}
xw_mod mod 0 cparasitic c=${mod_wire}
xw_p0r p0r 0 cparasitic c=${p0_wire}
xw_div div 0 cparasitic c=${div_wire}

* step the word 15, 7, 8, 14 on each div edge, as the logic would
* A two-flop Johnson counter clocked by div runs through the four states, and two NAND gates
* decode them. The flops also stand in for the PFD's and the logic's clock pins on div.
vrst rst 0 pwl(0 0 ${t_reset} 0 ${t_reset_up} {vdd})
xfx x xb div yb rst vdd 0 sg13g2_dfrbp_1
xfy y yb div x rst vdd 0 sg13g2_dfrbp_1
xn12 n12 x y vdd 0 sg13g2_nand2_1
xn3 n3 x yb vdd 0 sg13g2_nand2_1
xbp0 p0 yb vdd 0 sg13g2_buf_1
xbp1 p1 n12 vdd 0 sg13g2_buf_1
xbp2 p2 n12 vdd 0 sg13g2_buf_1
xbp3 p3 n3 vdd 0 sg13g2_buf_1
xw_p0 p0 0 cparasitic c=20f
xw_p1 p1 0 cparasitic c=20f
xw_p2 p2 0 cparasitic c=20f
xw_p3 p3 0 cparasitic c=20f

* start the latches and the MMD from the corner's preset
${start}

* keep what the judge reads
.save v(div) v(p0) v(p1) v(p2) v(p3) i(vpre) v(vdd)

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tstep}
let half = vecmax(v(vdd))/2
wrdata ${name}.txt v(div) v(p0) v(p1) v(p2) v(p3) i(vpre)
echo "half = $&half"
.endc
.end
