* ostiq loop bench, VCO and divider at one band
.include ${header}
.include ${netlist}
.include ${kit}
.include ${root}/circuits/coil.spice
.include ${root}/circuits/qvco.spice
.include ${parent}
.option method=trap klu

* go straight to source stepping
* Gmin stepping fails on this netlist at typical and took half of a level run before source
* stepping found the operating point; the two reach the same point within 0.3 mV at every corner.
.option gminsteps=0

* supplies, bench cells on their own rail
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* chip without pump and filter, divider on a fixed word
xtop ip in qp qn vctrl icp clk0 clk90 clk180 clk270 div p0 p1 p2 p3 b0 b1 b2 b3 en vdd 0 ${subckt}
xicp icp icp 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; the pump reference diode

* control voltage, its current gives the vtune load
vtune vctrl 0 ${vtune}

* logic inputs
${inputs}

* clock and divider loads
${loads}

* start-up kicks into the tanks, Q a quarter period after I
iki in ip pulse(0 ${kick} ${kick_i} 20p 20p ${kick_width} 1)
ikq qn qp pulse(0 ${kick} ${kick_q} 20p 20p ${kick_width} 1)

* latch states so that the operating point converges
.ic ${ic}

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(div) v(vctrl) i(vtune)
tran 5p ${stop} 0 ${tmax}
wrdata ${name}.txt v(ip) v(in) v(qp) v(qn) v(div) v(vctrl) i(vtune)
.endc
.end
