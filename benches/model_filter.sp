* ostiq model bench, loop filter admittances
.include ${header}
.include ${netlist}

* drive cp with vctrl at AC ground
xlfa cpa vca 0 loop_filter
vcpa cpa 0 dc ${vbias} ac 1
vvca vca 0 dc ${vbias}

* drive vctrl with cp at AC ground
xlfb cpb vcb 0 loop_filter
vcpb cpb 0 dc ${vbias}
vvcb vcb 0 dc ${vbias} ac 1

.control
set num_threads=1
ac dec 20 1k 1g
let y11 = -i(vcpa)
let y12 = -i(vcpb)
let y22 = -i(vvcb)
wrdata filter.txt real(y11) imag(y11) real(y12) imag(y12) real(y22) imag(y22)
.endc
.end
