* ostiq model bench, bias start-up and vmid
.include ${header}
.include ${netlist}
.include ${kit}

* Gear integration, since trap rings on the mirror outputs at the fast corner.
.option method=gear

vdd vdd 0 {vdd}

* step en through kit inverters
ven ens 0 pwl(0 0 ${en_at} 0 ${en_rise} {vdd})
xen1 enb ens vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias

* load each port like its block, the VCO ports behind ammeters
vmv0 ivco0 lv0 0
vmv1 ivco1 lv1 0
xlv0 lv0 lv0 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ; VCO tail mirror input
xlv1 lv1 lv1 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xlicp icp icp 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; pump reference diode
xlp0 ipre0 ipre0 0 0 sg13_lv_nmos w=5u l=0.5u
xlp1 ipre1 ipre1 0 0 sg13_lv_nmos w=5u l=0.5u
xlt0 itap0 itap0 0 0 sg13_lv_nmos w=5u l=0.5u
xlt1 itap1 itap1 0 0 sg13_lv_nmos w=5u l=0.5u
xlb0 ibuf0 ibuf0 0 0 sg13_lv_nmos w=5u l=0.5u
xlb1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=5u l=0.5u
xlb2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=5u l=0.5u
xlb3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=5u l=0.5u

* route loads, as in the top
xwicp icp 0 cparasitic c=30f
xwivco0 ivco0 0 cparasitic c=30f
xwivco1 ivco1 0 cparasitic c=30f
xwipre0 ipre0 0 cparasitic c=30f
xwipre1 ipre1 0 cparasitic c=30f
xwitap0 itap0 0 cparasitic c=30f
xwitap1 itap1 0 cparasitic c=30f
xwibuf0 ibuf0 0 cparasitic c=40f
xwibuf1 ibuf1 0 cparasitic c=40f
xwibuf2 ibuf2 0 cparasitic c=40f
xwibuf3 ibuf3 0 cparasitic c=40f
xwvmid vmid 0 cparasitic c=30f
xwen en 0 cparasitic c=20f

.control
set num_threads=1
tran 1n ${stop} 0 2n
wrdata bias_start.txt v(en) i(vmv0) i(vmv1) v(vmid)
.endc
.end
