* ostiq top

.subckt ostiq ref clk0 clk90 clk180 clk270 div late p0 p1 p2 p3 b0 b1 b2 b3 hold en vdd vss

* bias
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd vss bias

* phase detector and pump
xpfd ref div up upb dn dnb vdd vss pfd
xsampler ref div up dn pred late vdd vss late_sampler
xpump up upb dn dnb cp hold vmid icp vdd vss charge_pump
xfilter cp vctrl vss loop_filter

* oscillator
xqvco ip in qp qn vctrl b0 b1 b2 b3 ivco0 ivco1 vdd vss qvco

* tap buffers, one on each core
xtapi ip in tip tin itap0 vdd vss tap_buffer
xtapq qp qn tqp tqn itap1 vdd vss tap_buffer

* divider chain on core I
xpre tip tin p0r mod pre ipre0 vdd vss prescaler
xmmd pre p0 p1 p2 p3 mod p0r div vdd vss mmd

* dummy prescaler on core Q, held at divide by 2 by its own tie cell
* Its output also clocks the late sampler, which counts VCO periods in pairs.
* Its control inputs once shared mod and p0r with the main prescaler, which put a second load on
* the modulus loop. The tap buffer sees the same clock amplifier gates whatever the modulus, so
* both tanks stay loaded alike.
xtied dlo vdd vss sg13g2_tielo ; mod and p0 of the dummy
xpred tqp tqn dlo dlo pred ipre1 vdd vss prescaler

* MMD input stand-in, about the 24 um of gate in the first cell's three TSPC clock inputs
* and the retiming flop
xmmdla predb pred vdd vss sg13g2_inv_8
xmmdlb predb pred vdd vss sg13g2_inv_1
xmmdlc predb pred vdd vss sg13g2_inv_1
xmmdld predb pred vdd vss sg13g2_inv_1
xmmdle predb pred vdd vss sg13g2_inv_2

* output buffers
xob0 ip in clk0 ibuf0 vdd vss output_buffer
xob1 qp qn clk90 ibuf1 vdd vss output_buffer
xob2 in ip clk180 ibuf2 vdd vss output_buffer
xob3 qn qp clk270 ibuf3 vdd vss output_buffer

* tank taps, short runs beside the cores
xwip ip vss cparasitic c=15f
xwin in vss cparasitic c=15f
xwqp qp vss cparasitic c=15f
xwqn qn vss cparasitic c=15f

* tap buffer outputs to the prescalers
xwtip tip vss cparasitic c=15f
xwtin tin vss cparasitic c=15f
xwtqp tqp vss cparasitic c=15f
xwtqn tqn vss cparasitic c=15f

* divider nets
xwpre pre vss cparasitic c=15f
xwpred pred vss cparasitic c=15f
xwpclk pred vss cparasitic c=30f ; dummy prescaler to the late sampler
xwpredb predb vss cparasitic c=10f
xwmod mod vss cparasitic c=15f ; MMD to the main prescaler beside it
xwp0r p0r vss cparasitic c=15f ; as mod
xwdlo dlo vss cparasitic c=2f ; tie cell beside the dummy
xwdiv div vss cparasitic c=30f ; MMD to PFD and logic

* phase detector and pump nets
xwup up vss cparasitic c=15f
xwupb upb vss cparasitic c=15f
xwdn dn vss cparasitic c=15f
xwdnb dnb vss cparasitic c=15f
xwlate late vss cparasitic c=20f
xwcp cp vss cparasitic c=20f
xwvctrl vctrl vss cparasitic c=40f ; filter to the four varactors

* bias routes, the longest nets in the floorplan
xwicp icp vss cparasitic c=30f
xwivco0 ivco0 vss cparasitic c=30f
xwivco1 ivco1 vss cparasitic c=30f
xwipre0 ipre0 vss cparasitic c=30f
xwipre1 ipre1 vss cparasitic c=30f
xwitap0 itap0 vss cparasitic c=30f
xwitap1 itap1 vss cparasitic c=30f
xwibuf0 ibuf0 vss cparasitic c=40f
xwibuf1 ibuf1 vss cparasitic c=40f
xwibuf2 ibuf2 vss cparasitic c=40f
xwibuf3 ibuf3 vss cparasitic c=40f
xwvmid vmid vss cparasitic c=30f

* control inputs from the logic
xwref ref vss cparasitic c=20f
xwp0 p0 vss cparasitic c=20f
xwp1 p1 vss cparasitic c=20f
xwp2 p2 vss cparasitic c=20f
xwp3 p3 vss cparasitic c=20f
xwb0 b0 vss cparasitic c=20f
xwb1 b1 vss cparasitic c=20f
xwb2 b2 vss cparasitic c=20f
xwb3 b3 vss cparasitic c=20f
xwhold hold vss cparasitic c=20f
xwen en vss cparasitic c=20f
.ends ostiq
