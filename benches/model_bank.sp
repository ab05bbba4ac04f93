* ostiq model bench, capacitor bank at each code
.include ${header}
.include ${netlist}
.include ${kit}

vdd vdd 0 {vdd}

* one bank for each code, driven differentially about the tank level
${banks}

.control
set num_threads=1
ac lin 1 ${freq} ${freq}
${reads}
.endc
.end
