* CML divide-by-2/3 prescaler

.subckt prescaler inp inn p0 mod out ibias vdd vss

* take the bias current, 4 um fingers for every mirror
xdio ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ; unit finger, 50 uA

* set the input DC level from a replica input device
xbn pm ibias vss vss sg13_lv_nmos w=4u l=0.26u ; one unit
xbpd pm pm vdd vdd sg13_lv_pmos w=8u l=0.26u ; mirror, low overdrive
xbpm vin pm vdd vdd sg13_lv_pmos w=8u l=0.26u ; as xbpd
xbrd vin vin vrs vss sg13_lv_nmos w=2u l=0.13u ; input pair current density
xbr vrs vss vss rppd w=0.5u l=11u ; 6 kOhm, tail drain near 0.3 V
xbc vin vss cap_cmim w=10u l=10u ; 150 fF, quiet DC level

* couple the input onto the amplifier gates
* The input is AC-coupled because the clock amplifier needs a gate level set by
* the replica above, not by the tap buffer, to keep its tail out of triode at 1.14 V.
xcin_p inp gp cap_cmim w=9u l=9u ; 120 fF, 85 % reaches the gates
xcin_n inn gn cap_cmim w=9u l=9u ; as xcin_p
xrin_p vin gp vss rppd w=0.5u l=40u ; 20 kOhm, 65 MHz corner
xrin_n vin gn vss rppd w=0.5u l=40u ; as xrin_p

* amplify the clock for the latch clock pairs
* The amplifier output drives the clock pairs directly. Its DC level sits one load
* drop below vdd, which suits the clock pairs, and its swing of about 0.5 V steers
* them fully where the 0.4 V peak-to-peak input would not.
xr_ckp vdd ckp vss rppd w=1u l=1.6u ; 450 Ohm, 4.5 GHz into 32 um of gates
xr_ckn vdd ckn vss rppd w=1u l=1.6u ; as xr_ckp
xa1 ckn gp ta vss sg13_lv_nmos w=12u l=0.13u ; gain near 2.5
xa2 ckp gn ta vss sg13_lv_nmos w=12u l=0.13u ; as xa1
xat ta ibias vss vss sg13_lv_nmos w=160u l=0.26u ng=40 ; 40 units, 1.6 mA, clock swing holds to 5.1 GHz at slow

* gate mod with the latched p0
* A transmission gate steered by p0 passes mod to the q2 switch. The modulus loop
* then sees no logic delay, and the q2 stack holds a single switch.
xinv_p0 p0b p0 vdd vss sg13g2_inv_1 ; static, p0 moves once a cycle
xtg_n mod p0 en vss sg13_lv_nmos w=4u l=0.13u ; 150 Ohm with xtg_p, en within 25 ps at slow
xtg_p mod p0b en vdd sg13_lv_pmos w=8u l=0.13u ; as xtg_n
xen_off en p0b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds en low

* sample nor(q1, q2) into master 1 while ckp is high
* Both masters run a third more current than the slaves into smaller loads, at the
* same swing. Master 1 must climb out of the two low cycles of a division by 3
* within one input period, or the short output pulse is lost in the MMD.
xr_m1p vdd m1p vss rppd w=0.5u l=1.9u ; 1.1 kOhm, 0.66 V at 0.6 mA
xr_m1n vdd m1n vss rppd w=0.5u l=1.9u ; as xr_m1p
xm1a m1n q1n s1 vss sg13_lv_nmos w=10u l=0.13u ; series pair, headroom
xm1b s1 q2n t1 vss sg13_lv_nmos w=10u l=0.13u ; as xm1a
xm1c m1p q1p t1 vss sg13_lv_nmos w=8u l=0.13u ; parallel pair
xm1d m1p q2p t1 vss sg13_lv_nmos w=8u l=0.13u ; as xm1c
xm1k t1 ckp c1 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xm1e m1p m1n h1 vss sg13_lv_nmos w=6u l=0.13u ; hold pair, regenerates
xm1f m1n m1p h1 vss sg13_lv_nmos w=6u l=0.13u ; as xm1e
xm1h h1 ckn c1 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xm1t c1 ibias vss vss sg13_lv_nmos w=64u l=0.26u ng=16 ; 16 units, 0.6 mA

* pass master 1 to q1 while ckn is high
xr_q1p vdd q1p vss rppd w=0.5u l=2.6u ; 1.5 kOhm, 0.7 V at 0.47 mA
xr_q1n vdd q1n vss rppd w=0.5u l=2.6u ; as xr_q1p
xs1a q1n m1p t2 vss sg13_lv_nmos w=8u l=0.13u ; sampling pair
xs1b q1p m1n t2 vss sg13_lv_nmos w=8u l=0.13u ; as xs1a
xs1k t2 ckn c2 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xs1e q1p q1n h2 vss sg13_lv_nmos w=6u l=0.13u ; hold pair
xs1f q1n q1p h2 vss sg13_lv_nmos w=6u l=0.13u ; as xs1e
xs1h h2 ckp c2 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xs1t c2 ibias vss vss sg13_lv_nmos w=48u l=0.26u ng=12 ; 12 units, 0.47 mA

* sample q1 and en into master 2 while ckp is high
* With en low the series branch is open and the whole sampling current flows
* into m2p, so q2 = 0 needs no device of its own. Master 2 holds 0 for the whole
* cycle and must flip within the one clock phase in which en arrives.
xr_m2p vdd m2p vss rppd w=0.5u l=1.9u ; as master 1
xr_m2n vdd m2n vss rppd w=0.5u l=1.9u ; as master 1
xm2a m2n q1p s2 vss sg13_lv_nmos w=10u l=0.13u ; series with the switch
xm2b s2 en t3 vss sg13_lv_nmos w=10u l=0.13u ; CMOS gate, triode switch
xm2c m2p q1n t3 vss sg13_lv_nmos w=8u l=0.13u ; as master 1
xm2k t3 ckp c3 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xm2e m2p m2n h3 vss sg13_lv_nmos w=6u l=0.13u ; hold pair
xm2f m2n m2p h3 vss sg13_lv_nmos w=6u l=0.13u ; as xm2e
xm2h h3 ckn c3 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xm2t c3 ibias vss vss sg13_lv_nmos w=64u l=0.26u ng=16 ; as xm1t

* pass master 2 to q2 while ckn is high
xr_q2p vdd q2p vss rppd w=0.5u l=2.6u ; as slave 1
xr_q2n vdd q2n vss rppd w=0.5u l=2.6u ; as slave 1
xs2a q2n m2p t4 vss sg13_lv_nmos w=8u l=0.13u ; sampling pair
xs2b q2p m2n t4 vss sg13_lv_nmos w=8u l=0.13u ; as xs2a
xs2k t4 ckn c4 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xs2e q2p q2n h4 vss sg13_lv_nmos w=6u l=0.13u ; hold pair
xs2f q2n q2p h4 vss sg13_lv_nmos w=6u l=0.13u ; as xs2e
xs2h h4 ckp c4 vss sg13_lv_nmos w=8u l=0.13u ; clock pair
xs2t c4 ibias vss vss sg13_lv_nmos w=48u l=0.26u ng=12 ; as xs1t

* convert master 1 to CMOS, out rises when q1 is about to fall
* Master 1 leads q1 by half an input cycle, and the modulus loop through the MMD
* needs that time at 4.5 GHz on the slow corner.
xc2a na m1p tc vss sg13_lv_nmos w=6u l=0.13u ; input pair
xc2b nb m1n tc vss sg13_lv_nmos w=6u l=0.13u ; as xc2a
xc2d na na vdd vdd sg13_lv_pmos w=6u l=0.13u ; mirror load
xc2e nb na vdd vdd sg13_lv_pmos w=6u l=0.13u ; as xc2d
xc2t tc ibias vss vss sg13_lv_nmos w=72u l=0.26u ng=18 ; 18 units, 0.56 mA
xinv_out out nb vdd vss sg13g2_inv_8 ; 50 fF of MMD clock and route
.ends prescaler
