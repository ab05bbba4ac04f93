* ostiq model bench, QVCO with its tank loads
.include ${header}
.include ${netlist}
.include ${kit}
.include ${root}/circuits/qvco.spice
* KLU in the transients, Sparse for the tank noise, since KLU breaks .noise
.option method=trap ${solver}

* supplies, the QVCO on its own source
vdd vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias block, enabled through a kit inverter
venb enb 0 0
xen en enb vdd 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd 0 bias
* A start for the vref divider, which the operating point at the fast corner finds singular.
.nodeset v(xbias.vraw)={vdd/4}
xicp icp icp 0 0 sg13_lv_nmos w=2u l=1u ; pump input mirror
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

* oscillator and tank taps
xqvco ip in qp qn vtune b0 b1 b2 b3 ivco0 ivco1 vddcore 0 qvco
xwip ip 0 cparasitic c=15f
xwin in 0 cparasitic c=15f
xwqp qp 0 cparasitic c=15f
xwqn qn 0 cparasitic c=15f

* band bits from kit inverters
xbit0 b0 nb0 vdd 0 sg13g2_inv_1
xbit1 b1 nb1 vdd 0 sg13g2_inv_1
xbit2 b2 nb2 vdd 0 sg13g2_inv_1
xbit3 b3 nb3 vdd 0 sg13g2_inv_1
xwb0 b0 0 cparasitic c=20f
xwb1 b1 0 cparasitic c=20f
xwb2 b2 0 cparasitic c=20f
xwb3 b3 0 cparasitic c=20f

* tap buffers
xtapi ip in tip tin itap0 vdd 0 tap_buffer
xtapq qp qn tqp tqn itap1 vdd 0 tap_buffer
xwtip tip 0 cparasitic c=15f
xwtin tin 0 cparasitic c=15f
xwtqp tqp 0 cparasitic c=15f
xwtqn tqn 0 cparasitic c=15f

* prescalers or their stand-in
${prescalers}

* output buffers
* The four flip-flop clock pins behind each buffer are a lumped load here. Leaving the flip-flops
* out moved the frequency by 3 kHz at typical, and they took two thirds of the run time.
xob0 ip in clk0 ibuf0 vdd 0 output_buffer
xob1 qp qn clk90 ibuf1 vdd 0 output_buffer
xob2 in ip clk180 ibuf2 vdd 0 output_buffer
xob3 qn qp clk270 ibuf3 vdd 0 output_buffer
xwclk0 clk0 0 cparasitic c=30f
xwclk90 clk90 0 cparasitic c=30f
xwclk180 clk180 0 cparasitic c=30f
xwclk270 clk270 0 cparasitic c=30f

* stimuli, set again before each run
vtune vtune 0 pwl(0 0.55)
vnb0 nb0 0 dc {vdd}
vnb1 nb1 0 dc {vdd}
vnb2 nb2 0 dc {vdd}
vnb3 nb3 0 dc {vdd}
iki in ip pulse(0 0 1n 20p 20p 40p 1)
ikq qn qp pulse(0 0 1n 20p 20p 40p 1)
iks in ip pwl(0 0)
${forcing}

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) i(vtune)
${control}
.endc
.end
