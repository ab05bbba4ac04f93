* Loop filter impedance, zero and poles

* Drive the filter alone at cp
xlf cp vctrl 0 loop_filter
vin cp 0 dc 0.55 ac 1

* Drive a second filter loaded like the VCO
xlfl cpl vctrll 0 loop_filter
xvar vctrll 0 cap_cmim w=21.6u l=21.6u ; 0.7 pF for the varactors
vinl cpl 0 dc 0.55 ac 1

.control
set num_threads=1
echo "running ac, 1 kHz to 1 GHz"
ac dec 50 1k 1g

* Set the nominal values
let r1 = 5e3
let c1 = 90e-12
let c2 = 3e-12
let r3 = 7.5e3
let c3 = 0.75e-12
let cvar = 0.7e-12
let s = j(2*pi*frequency)

* Form the input impedance and transimpedance
let zin = -1/i(vin)
let zt = v(vctrl)*zin
let zinl = -1/i(vinl)
let ztl = v(vctrll)*zinl

* Form the nominal network
let zbr1 = r1 + 1/(s*c1)
let zbr3 = r3 + 1/(s*c3)
let zn = 1/(1/zbr1 + s*c2 + 1/zbr3)
let ztn = zn/(1 + s*r3*c3)

* Take the total capacitance at 1 kHz
meas ac zlow find vm(zin) at=1e3
let ctot = 1/(2*pi*1e3*zlow)
let ctot_pf = ctot*1e12
echo "c_total_pf = $&ctot_pf"

* Find the zero and the R3-C3 corner
meas ac fz when vm(xlf.nz)=0.70711
meas ac f3 when vm(vctrl)=0.70711
meas ac f3l when vm(vctrll)=0.70711

* Find the two poles
* H = Zt s Ctot / (1 + s/wz) = 1/((1 + s/wp2)(1 + s/wp3)) has -90 degrees at sqrt(wp2 wp3), where
* its magnitude gives the pole ratio.
let h = zt*s*ctot/(1 + s/(2*pi*fz))
let hl = ztl*s*ctot/(1 + s/(2*pi*fz))
meas ac f90 when vp(h)=-1.5708
meas ac h90 find vm(h) when vp(h)=-1.5708
meas ac f90l when vp(hl)=-1.5708
meas ac h90l find vm(hl) when vp(hl)=-1.5708
let q = 1/(h90*h90) - 2
let rr = (q + sqrt(q*q - 4))/2
let fp2 = f90/sqrt(rr)
let fp3 = f90*sqrt(rr)
let q = 1/(h90l*h90l) - 2
let rr = (q + sqrt(q*q - 4))/2
let fp2l = f90l/sqrt(rr)
let fp3l = f90l*sqrt(rr)

* Compute the nominal zero and poles
let wz = 1/(r1*c1)
let a2 = r1*c1*c2*r3*c3
let a1 = r1*c1*(c2 + c3) + r3*c3*(c1 + c2)
let a0 = c1 + c2 + c3
let fp2n = (a1 - sqrt(a1*a1 - 4*a2*a0))/(2*a2)/(2*pi)
let fp3n = (a1 + sqrt(a1*a1 - 4*a2*a0))/(2*a2)/(2*pi)
let c3l = c3 + cvar
let a2 = r1*c1*c2*r3*c3l
let a1 = r1*c1*(c2 + c3l) + r3*c3l*(c1 + c2)
let a0 = c1 + c2 + c3l
let fp2nl = (a1 - sqrt(a1*a1 - 4*a2*a0))/(2*a2)/(2*pi)
let fp3nl = (a1 + sqrt(a1*a1 - 4*a2*a0))/(2*a2)/(2*pi)

let fz_khz = fz/1e3
let fzn_khz = wz/(2*pi)/1e3
let f3_mhz = f3/1e6
let f3l_mhz = f3l/1e6
let fp2_mhz = fp2/1e6
let fp3_mhz = fp3/1e6
let fp2l_mhz = fp2l/1e6
let fp3l_mhz = fp3l/1e6
let fp2n_mhz = fp2n/1e6
let fp3n_mhz = fp3n/1e6
let fp2nl_mhz = fp2nl/1e6
let fp3nl_mhz = fp3nl/1e6
echo "zero_khz = $&fz_khz"
echo "zero_nominal_khz = $&fzn_khz"
echo "r3c3_pole_mhz = $&f3_mhz"
echo "r3c3_pole_loaded_mhz = $&f3l_mhz"
echo "pole2_mhz = $&fp2_mhz"
echo "pole2_nominal_mhz = $&fp2n_mhz"
echo "pole3_mhz = $&fp3_mhz"
echo "pole3_nominal_mhz = $&fp3n_mhz"
echo "pole2_loaded_mhz = $&fp2l_mhz"
echo "pole2_loaded_nominal_mhz = $&fp2nl_mhz"
echo "pole3_loaded_mhz = $&fp3l_mhz"
echo "pole3_loaded_nominal_mhz = $&fp3nl_mhz"

* Compare the impedance with the nominal network
meas ac zi find vm(zin) at=1e5
meas ac zo find vm(zt) at=1e5
meas ac zon find vm(ztn) at=1e5
let zi_k = zi/1e3
let zo_k = zo/1e3
let dev = 100*(zo - zon)/zon
echo "zin_kohm_at_100khz = $&zi_k"
echo "zt_kohm_at_100khz = $&zo_k"
echo "zt_dev_pct_at_100khz = $&dev"

meas ac zi find vm(zin) at=1e6
meas ac zo find vm(zt) at=1e6
meas ac zon find vm(ztn) at=1e6
let zi_k = zi/1e3
let zo_k = zo/1e3
let dev = 100*(zo - zon)/zon
echo "zin_kohm_at_1mhz = $&zi_k"
echo "zt_kohm_at_1mhz = $&zo_k"
echo "zt_dev_pct_at_1mhz = $&dev"

meas ac zi find vm(zin) at=2e6
meas ac zo find vm(zt) at=2e6
meas ac zon find vm(ztn) at=2e6
let zi_k = zi/1e3
let zo_k = zo/1e3
let dev = 100*(zo - zon)/zon
echo "zin_kohm_at_2mhz = $&zi_k"
echo "zt_kohm_at_2mhz = $&zo_k"
echo "zt_dev_pct_at_2mhz = $&dev"

meas ac zi find vm(zin) at=1e7
meas ac zo find vm(zt) at=1e7
meas ac zon find vm(ztn) at=1e7
let zi_k = zi/1e3
let zo_k = zo/1e3
let dev = 100*(zo - zon)/zon
echo "zin_kohm_at_10mhz = $&zi_k"
echo "zt_kohm_at_10mhz = $&zo_k"
echo "zt_dev_pct_at_10mhz = $&dev"

meas ac zi find vm(zin) at=1e8
meas ac zo find vm(zt) at=1e8
meas ac zon find vm(ztn) at=1e8
let zi_k = zi/1e3
let zo_k = zo/1e3
let dev = 100*(zo - zon)/zon
echo "zin_kohm_at_100mhz = $&zi_k"
echo "zt_kohm_at_100mhz = $&zo_k"
echo "zt_dev_pct_at_100mhz = $&dev"
.endc
.end
