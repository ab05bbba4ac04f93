* Switched capacitor bank

.subckt cap_bank tp tn b0 b1 b2 b3 vdd vss

* invert the bits, since a bit at 1 opens its switch
xinv0 on0 b0 vdd vss sg13g2_inv_1
xinv1 on1 b1 vdd vss sg13g2_inv_1
xinv2 on2 b2 vdd vss sg13g2_inv_1
xinv3 on3 b3 vdd vss sg13g2_inv_1

* hold the fixed part of the tank capacitance
xcfix tp tn cap_cmim w=20u l=1u                     ; trims band 8 to 4 GHz

* switch binary-weighted pairs across the tank
* Each switch side is pulled to its own bit through 20k and to vss through 60k, so an open
* switch sits at 0.75 vdd with its junctions reverse-biased and a closed one at vss with the
* full gate drive. Held at vdd, an open switch saw 1.62 V from side to gate at fast, above
* the 1.5 V of the kit's lv devices.
xcp0 tp sp0 cap_cmim w=5.8u l=3.5u   ; about 15 fF differential a step
xcn0 tn sn0 cap_cmim w=5.8u l=3.5u
xsw0 sp0 on0 sn0 vss sg13_lv_nmos w=8.75u l=0.13u ng=4 rfmode=1 ; switch Q near 40 at 3.7 GHz
xrp0 sp0 b0 vss rppd w=0.5u l=38u
xrn0 sn0 b0 vss rppd w=0.5u l=38u
xrpd0 sp0 vss vss rppd w=0.5u l=115u ; 60k, with xrp0 sets the open level
xrnd0 sn0 vss vss rppd w=0.5u l=115u

xcp1 tp sp1 cap_cmim w=5.8u l=7u
xcn1 tn sn1 cap_cmim w=5.8u l=7u
xsw1 sp1 on1 sn1 vss sg13_lv_nmos w=17.5u l=0.13u ng=8 rfmode=1
xrp1 sp1 b1 vss rppd w=0.5u l=38u
xrn1 sn1 b1 vss rppd w=0.5u l=38u
xrpd1 sp1 vss vss rppd w=0.5u l=115u
xrnd1 sn1 vss vss rppd w=0.5u l=115u

xcp2 tp sp2 cap_cmim w=5.8u l=14u
xcn2 tn sn2 cap_cmim w=5.8u l=14u
xsw2 sp2 on2 sn2 vss sg13_lv_nmos w=35u l=0.13u ng=16 rfmode=1
xrp2 sp2 b2 vss rppd w=0.5u l=38u
xrn2 sn2 b2 vss rppd w=0.5u l=38u
xrpd2 sp2 vss vss rppd w=0.5u l=115u
xrnd2 sn2 vss vss rppd w=0.5u l=115u

xcp3 tp sp3 cap_cmim w=5.8u l=28u
xcn3 tn sn3 cap_cmim w=5.8u l=28u
xsw3 sp3 on3 sn3 vss sg13_lv_nmos w=70u l=0.13u ng=32 rfmode=1
xrp3 sp3 b3 vss rppd w=0.5u l=38u
xrn3 sn3 b3 vss rppd w=0.5u l=38u
xrpd3 sp3 vss vss rppd w=0.5u l=115u
xrnd3 sn3 vss vss rppd w=0.5u l=115u

* wire loads
xwsp0 sp0 vss cparasitic c=2f
xwsn0 sn0 vss cparasitic c=2f
xwon0 on0 vss cparasitic c=2f
xwsp1 sp1 vss cparasitic c=2f
xwsn1 sn1 vss cparasitic c=2f
xwon1 on1 vss cparasitic c=2f
xwsp2 sp2 vss cparasitic c=2f
xwsn2 sn2 vss cparasitic c=2f
xwon2 on2 vss cparasitic c=2f
xwsp3 sp3 vss cparasitic c=2f
xwsn3 sn3 vss cparasitic c=2f
xwon3 on3 vss cparasitic c=2f
.ends cap_bank
