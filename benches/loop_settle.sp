* ostiq loop bench, settling run
.include ${header}
.include ${netlist}
.include ${kit}
.include ${parent}
.option method=trap

* supplies, bench cells on their own rail
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bias, PFD, pump and filter as transistors, the late sampler by its input loads
xtop ref div hold en vctrl vdd 0 ${subckt}

* logic inputs
${inputs}

* behavioural oscillator at a sixteenth of the VCO frequency, with the varactor load
cvar vctrl 0 ${cvar}
aosc vctrl tick_d oscillator
.model oscillator d_osc cntl_array=[${cntl}] freq_array=[${freq}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1f fall_delay=1f

* behavioural divider and MASH
adivider [tick_d] [div_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=${cosim_delay}
adrive [div_d] [div_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xbdiv div div_a vbench 0 sg13g2_buf_2

* reference
vref ref_a 0 pulse(0 {vdd} ${ref_delay} 40p 40p ${ref_high} ${ref_period})
xbref ref ref_a vbench 0 sg13g2_buf_2

.ic ${ic}

.control
set num_threads=1
* XSPICE cuts trtol to 1 when code models are present. Restore the default of 7, so the
* transistors are integrated as in their block benches.
set xtrtol=7
save v(ref) v(div) v(vctrl) v(xtop.cp)
tran 10p ${stop} 0 ${tmax}
wrdata settle.txt v(ref) v(div) v(vctrl) v(xtop.cp)
.endc
.end
