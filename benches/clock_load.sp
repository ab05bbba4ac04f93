* ostiq clock pin load, kit flip-flop against its stand-in
.include benches/clock_pin_load.inc
.option method=trap

vdd vdd 0 {vdd}

* 4 GHz clock with 25 ps edges, one kit buffer a load
vclk clk_src 0 pulse(0 {vdd} 100p 25p 25p 100p 250p)
xdrf clk_f clk_src vdd 0 sg13g2_buf_2
xdrs clk_s clk_src vdd 0 sg13g2_buf_2

* flip-flop as in the loop bench, D low and reset released
vsf clk_f pin_f 0
xflop q qn pin_f 0 vdd vdd 0 sg13g2_dfrbp_1

* stand-in
vsd clk_s pin_s 0
xstand pin_s vdd 0 clock_pin_load

.control
set num_threads=1
tran 0.5p 2.1n 0 1p

* charge into each pin over four whole clock periods after the first four, both edges
let supply = v(vdd)[0]
let flop_current = abs(i(vsf))
let stand_in_current = abs(i(vsd))
meas tran flop_charge integ flop_current from=1.1n to=2.1n
meas tran stand_in_charge integ stand_in_current from=1.1n to=2.1n
let flop_clock_cap_ff = flop_charge / (8 * supply) * 1e15
let stand_in_clock_cap_ff = stand_in_charge / (8 * supply) * 1e15
let clock_cap_ratio = stand_in_clock_cap_ff / flop_clock_cap_ff
print flop_clock_cap_ff stand_in_clock_cap_ff clock_cap_ratio
.endc
.end
