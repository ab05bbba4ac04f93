* Stand-in for one flip-flop clock pin

* The kit flip-flop's clock pin is an inverter of sg13g2_inv_1 size, whose output drives a
* second inverter of that size and about 2.3 um of transfer gates. The pair below gives the
* same gate area and the same Miller swing on the pin, with 4 devices in place of 26.
.subckt clock_pin_load clk vdd vss
xfirst clkn clk vdd vss sg13g2_inv_1 ; the flip-flop's own clock inverter
xsecond clkp clkn vdd vss sg13g2_inv_2 ; about the 4.1 um of gate on its inverted clock
.ends clock_pin_load
