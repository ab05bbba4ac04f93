* ostiq model bench, edge jitter of the divider and PFD paths
.include ${header}
.include ${netlist}
.include ${kit}
.option method=trap

vdd vdd 0 {vdd}

${circuit}

* channel noise of every path device, one seeded random source across each channel
${sources}

* start the filter at the lock voltage
.ic v(cp)=${vlock} v(vctrl)=${vlock} v(xlf.nz)=${vlock}

.control
set num_threads=1
set rndseed=${seed}
tran 1p ${stop} 0 ${tmax}
wrdata edge_jitter.txt v(ref) v(div) v(cp_gp3) v(cp_gn3)
.endc
.end
