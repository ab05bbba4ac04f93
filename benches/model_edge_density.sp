* ostiq model bench, channel noise of the edge path devices
.include ${header}
.include ${netlist}
.include ${kit}
* A 1 TOhm shunt on every node lets the noise analysis find its operating point.
.option rshunt=1e12

vdd vdd 0 {vdd}
vg vg 0 dc {vdd} ac 1
vgp vgp 0 dc 0
vh half 0 {vdd/2}

* each geometry fully on, drain held at vdd/2 through its sense source
${devices}

.control
set num_threads=1
${control}
.endc
.end
