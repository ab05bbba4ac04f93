* ostiq loop bench, ten reference cycles on transistors
.include ${header}
.include ${netlist}
.include ${kit}
.include ${root}/circuits/coil.spice
.include ${root}/circuits/qvco.spice
.include ${parent}
* KLU in place of Sparse takes about a fifth off the run, with the same operating point.
* The late sampler's dynamic TSPC nodes float at DC with their clock static, and the
* operating point stopped on a singular matrix at slow and fast; 1 TOhm from each node to
* ground (1 pA at 1 V, 0.1 aC over the run) gives them a DC path.
.option method=trap klu rshunt=1e12

* supplies, bench cells on their own rail
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* whole chip, pump current through a 0 V source
xtop ref clk0 clk90 clk180 clk270 div late p0 p1 p2 p3 b0 b1 b2 b3 hold en vdd 0 ${subckt}

* logic inputs
${inputs}

* clock, divider and flag loads
${loads}
xlate latel late vbench 0 sg13g2_inv_1

* MASH and reference through d_cosim, clocked by the divider
asense [div] [div_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f
alogic [div_d] [ref_d p3_d p2_d p1_d p0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=${cosim_delay}
adrive [ref_d p3_d p2_d p1_d p0_d] [ref_a p3_a p2_a p1_a p0_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xbref ref ref_a vbench 0 sg13g2_buf_2
xbp3 p3 p3_a vbench 0 sg13g2_buf_2
xbp2 p2 p2_a vbench 0 sg13g2_buf_2
xbp1 p1 p1_a vbench 0 sg13g2_buf_2
xbp0 p0 p0_a vbench 0 sg13g2_buf_2

* preset filter and a kicked I tank
.ic ${ic}

.control
set num_threads=1
* XSPICE cuts trtol to 1 when code models are present. Restore the default of 7, so the
* transistors are integrated as in their block benches.
set xtrtol=7
save ${saves}
tran 5p ${stop} 0 ${tmax}
wrdata cycles.txt ${saves}

* pump charge of each aligned reference cycle
${measures}
.endc
.end
