* output buffer quick bench

* feed the buffer from its own supply so its current can be read
vdd_o vddo 0 {vdd}
vdd_b vddb 0 {vdd}
vdd_l vddl 0 {vdd}

* drive a tank stand-in (4 GHz, 0.6 V common mode, 0.6 V peak-to-peak a side, 50 ohm a side)
.param fin=4g amp=0.3 vcm=0.6
vsp src_p 0 dc {vcm} ac 1 sin({vcm} {amp} {fin} 0 0 0)
vsn src_n 0 dc {vcm} ac 1 180 sin({vcm} {amp} {fin} 0 0 180)
rsp src_p inp 50
rsn src_n inn 50
xw_inp inp 0 cparasitic c=20f
xw_inn inn 0 cparasitic c=20f
vm_inp inp pin_p 0
vm_inn inn pin_n 0

* feed ibias from the real bias block, enabled through a kit inverter
ven en_n 0 0
xen en en_n vddl 0 sg13g2_inv_1
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vddb 0 bias
xl_icp icp icp 0 0 sg13_lv_nmos w=2u l=1u
xl_ivco0 ivco0 ivco0 0 0 sg13_lv_nmos w=10u l=0.5u
xl_ivco1 ivco1 ivco1 0 0 sg13_lv_nmos w=10u l=0.5u
xl_ipre0 ipre0 ipre0 0 0 sg13_lv_nmos w=5u l=0.5u
xl_ipre1 ipre1 ipre1 0 0 sg13_lv_nmos w=5u l=0.5u
xl_itap0 itap0 itap0 0 0 sg13_lv_nmos w=5u l=0.5u
xl_itap1 itap1 itap1 0 0 sg13_lv_nmos w=5u l=0.5u
xl_ibuf1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=5u l=0.5u
xl_ibuf2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=5u l=0.5u
xl_ibuf3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=5u l=0.5u
vm_ibuf ibuf0 ibias 0
xw_ibuf0 ibias 0 cparasitic c=50f

xbuf pin_p pin_n out ibias vddo 0 output_buffer

* load out with four toggling flip-flops and 20 fF of wire
xff0 q0 qb0 out qb0 vddl vddl 0 sg13g2_dfrbp_1
xff1 q1 qb1 out qb1 vddl vddl 0 sg13g2_dfrbp_1
xff2 q2 qb2 out qb2 vddl vddl 0 sg13g2_dfrbp_1
xff3 q3 qb3 out qb3 vddl vddl 0 sg13g2_dfrbp_1
xw_out out 0 cparasitic c=20f

.control
set num_threads=1
set fail = 0

* estimate the input capacitance at the buffer pins (operating point, differential drive)
echo "output_buffer_quick: ac at 4 GHz for the input capacitance"
ac lin 1 4g 4g
let yp = i(vm_inp)/v(inp)
let yn = i(vm_inn)/v(inn)
let cin_p_ff = 1e15*imag(yp)/(2*pi*4e9)
let cin_n_ff = 1e15*imag(yn)/(2*pi*4e9)
set cinp = "$&cin_p_ff"
set cinn = "$&cin_n_ff"

echo "output_buffer_quick: transient, 40 ns at steps of 5 ps or less"
tran 0.25p 40.1n 0 5p
linearize v(out) v(inp) v(inn) v(vddo) i(vdd_o) i(vm_ibuf)
if length(time) < 160000
  echo "output_buffer_quick: ERROR, transient stopped early"
  quit 1
end

* measure over 80 input periods from 20 ns, after the coupling caps settle
let n = length(time)
let dt = time[1] - time[0]
let half = mean(v(vddo))/2
let nm1 = n - 1
let nm2 = n - 2

* find the output edges at half supply
let hi = v(out) gt half
let d = hi[1,$&nm1] - hi[0,$&nm2]
let tt = time[1,$&nm1]
let wt = (tt ge 20n) * (tt lt 40n)
let rmask = (d eq 1) * wt
let fmask = (d eq -1) * wt
let nrise = mean(rmask)*length(rmask)
let nfall = mean(fmask)*length(fmask)
if nrise < 75
  echo "output_buffer_quick: ERROR, too few output edges"
  quit 1
end
let tfirst = vecmin(tt*rmask + (1 - rmask))
let tlast = vecmax(tt*rmask)
let freq_ghz = 1e-9*(nrise - 1)/(tlast - tfirst)

* take the duty cycle over whole output periods
let per = (time ge tfirst) * (time lt tlast)
let duty_pct = 100*mean(hi*per)/mean(per)

* average the 10-90 % edge times over the window
let vo = v(out)
let dv = vo[1,$&nm1] - vo[0,$&nm2]
let vm = vo[1,$&nm1]
let band = (vm gt 0.2*half) * (vm lt 1.8*half) * wt
let rise_ps = 1e12*dt*mean(band*(dv gt 0))*length(band)/nrise
let fall_ps = 1e12*dt*mean(band*(dv lt 0))*length(band)/nfall

* time the delay from the input zero crossing to the first and last output edges
let vin = v(inp) - v(inn)
let ihi = vin gt 0
let di = ihi[1,$&nm1] - ihi[0,$&nm2]
let iedge = di eq 1
let tin1 = vecmax(tt*iedge*(tt le tfirst))
let tin2 = vecmax(tt*iedge*(tt le tlast))
if tin1 < 1n
  echo "output_buffer_quick: ERROR, no input edge before the output edge"
  quit 1
end
let delay_ps = 1e12*(tfirst - tin1 + tlast - tin2)/2

* read the supply current and power of the buffer alone
let idd_ma = -1e3*mean(i(vdd_o)*per)/mean(per)
let power_mw = -1e3*mean(v(vddo)*i(vdd_o)*per)/mean(per)
let ibias_ua = 1e6*mean(i(vm_ibuf)*per)/mean(per)

let vo_win = vo[0,$&nm2]*wt + half*(1 - wt)
if vecmax(vo_win) < 1.8*half
  echo "output_buffer_quick: ERROR, out does not reach 90 % of vdd"
  set fail = 1
end
if vecmin(vo_win) > 0.2*half
  echo "output_buffer_quick: ERROR, out does not reach 10 % of vdd"
  set fail = 1
end
if ibias_ua < 10
  echo "output_buffer_quick: ERROR, no bias current"
  set fail = 1
end
if abs(freq_ghz - 4) > 0.01
  echo "output_buffer_quick: ERROR, output frequency is not the input frequency"
  set fail = 1
end
if rise_ps < 1
  set fail = 1
end
if fall_ps < 1
  set fail = 1
end
if $fail = 1
  echo "output_buffer_quick: ERROR, a measurement failed"
  quit 1
end
echo "freq_ghz = $&freq_ghz"
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "ibias_ua = $&ibias_ua"
echo "cin_p_ff = $cinp"
echo "cin_n_ff = $cinn"
echo "output_buffer_quick: done"
.endc
.end
