* ostiq model bench, PFD and charge pump
.include ${header}
.include ${netlist}
.include ${kit}
.csparam vddc = {vdd}
.option method=trap klu

vsup vdd 0 {vdd}

* feed the pump from the bias block
* The outputs that serve other blocks run into NMOS diodes.
xbias vdd icp o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vmid vdd 0 bias
xd1 o1 o1 0 0 sg13_lv_nmos w=10u l=1u ng=2 ; 100 uA port
xd2 o2 o2 0 0 sg13_lv_nmos w=10u l=1u ng=2
xd3 o3 o3 0 0 sg13_lv_nmos w=5u l=1u
xd4 o4 o4 0 0 sg13_lv_nmos w=5u l=1u
xd5 o5 o5 0 0 sg13_lv_nmos w=5u l=1u
xd6 o6 o6 0 0 sg13_lv_nmos w=5u l=1u
xd7 o7 o7 0 0 sg13_lv_nmos w=5u l=1u
xd8 o8 o8 0 0 sg13_lv_nmos w=5u l=1u
xd9 o9 o9 0 0 sg13_lv_nmos w=5u l=1u
xd10 o10 o10 0 0 sg13_lv_nmos w=5u l=1u

* PFD and pump into the loop filter, ref and div through kit buffers
vref refs 0 pulse(0 {vdd} 4n 40p 40p 3.3n 6.6667n)
* The sweep source steps the lag, the lock source repeats one lag. They add in series.
vsweep divs dl pwl(${sweep})
vdiv dl 0 pulse(0 0 4n 40p 40p 2n 6.6667n)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv div divs vdd 0 sg13g2_buf_2

* Stand in for the late sampler by its input loads
* With its clock stopped the sampler only loads ref, div, UP and DN, and its own devices took
* about half of the run's time. The loads are the loop's settling run's own.
${sampler}
xpfd ref div up upb dn dnb vdd 0 pfd
xsampler ref div up dn vdd 0 late_sampler_load
vlate late 0 0
xcp up upb dn dnb out 0 vmid icp vdd 0 charge_pump
vsense out cp 0
xlf cp vctrl 0 loop_filter
xvar vctrl 0 cap_cmim w=21.6u l=21.6u ; 0.7 pF for the varactors
xlog lq lqn ref late vdd vdd 0 sg13g2_dfrbp_1

* wire loads between blocks, as in the top
xw1 ref 0 cparasitic c=20f
xw2 div 0 cparasitic c=30f
xw3 up 0 cparasitic c=15f
xw4 upb 0 cparasitic c=15f
xw5 dn 0 cparasitic c=15f
xw6 dnb 0 cparasitic c=15f
xw7 late 0 cparasitic c=20f
xw8 cp 0 cparasitic c=20f
xw9 vctrl 0 cparasitic c=40f
xw11 icp 0 cparasitic c=30f
xw13 vmid 0 cparasitic c=30f

* start the filter at the lock voltage
.ic v(cp)=${vlock} v(vctrl)=${vlock} v(xlf.nz)=${vlock}

.control
set num_threads=1
set period = 6.6667e-9

* charge per cycle against the divider lag, after a first cycle at zero, the last cycle of each lag
* The lock lag is where the charge crosses zero going up.
tran 2p ${sweep_stop} 0 ${tmax}
set lags = ( ${lags} )
set k = 1
set qprev = 0
set lagprev = 0
set locklag = 99
foreach lag $lags
  let t1 = ${first_edge} + ${repeat}*$k*$period - $period/2
  let t2 = t1 + $period
  meas tran q integ i(vsense) from=$&t1 to=$&t2
  echo "charge_$k = $&q"
  if $k > 1
    if $qprev lt 0
      if q ge 0
        let a = $lagprev + ($lag - $lagprev)*(-$qprev)/(q - $qprev)
        set locklag = "$&a"
      end
    end
  end
  set qprev = "$&q"
  set lagprev = $lag
  let kn = $k + 1
  set k = "$&kn"
end
echo "lock_lag_ns = $locklag"
if $locklag > 90
  echo "pump error: the charge never crosses zero"
  quit 1
end
destroy all

* three reference cycles at the lock lag
alter @vsweep[pwl] = [ 0 0 1 0 ]
let tdiv = ${first_edge} + $locklag*1e-9
alter @vdiv[pulse] = [ 0 $&vddc $&tdiv 40p 40p 2n $period ]
tran 2p ${lock_stop} 0 ${tmax}
wrdata lock_cycle.txt i(vsense) v(up) v(dn)
.endc
.end
