* bias generator
.subckt bias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd vss

* gate everything with en
xinv_en en_b en vdd vss sg13g2_inv_1
xpoff pbias en vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds mirrors off

* divide vdd by four for vref
xswr dtop en_b vdd vdd sg13_lv_pmos w=10u l=0.13u ; 30 ohm, 0.04 % of the string
xrt dtop vraw vss rppd w=1u l=230u ; 60k, three quarters of the string
xrb vraw vss vss rppd w=1u l=77u ; 20k, 15 uA in the string
xrf vraw vref vss rppd w=1u l=38u ; 10k filter with the cap below
xcf vref vss cap_cmim w=30u l=30u ; 1.35 pF, 34 ns with 25k

* force vref across Rref
xmp dref pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; mirror unit, Vov near 0.17 V
xmpc vr pcas dref vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode, keeps Vds equal to outputs
xrref vr vss vss rppd w=2u l=47u ; 6.1k for 50 uA at 0.3 V

* compare vr with vref
xmt tail pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; half unit, 25 uA tail
xma da vr tail vdd sg13_lv_pmos w=20u l=1u ng=4 ; low density for tail headroom
xmb pbias vref tail vdd sg13_lv_pmos w=20u l=1u ng=4 ; matches xma
xmla da da foot vss sg13_lv_nmos w=2u l=1u ; load mirror, long for gain
xmlb pbias da foot vss sg13_lv_nmos w=2u l=1u ; matches xmla
xfoot foot en vss vss sg13_lv_nmos w=4u l=0.13u ; open when disabled
xcc pbias vdd cap_cmim w=40u l=40u ; 2.4 pF dominant pole, ties pbias to vdd

* bias the cascode gates near vdd - 0.85 V
xmcd pcas pcas vdd vdd sg13_lv_pmos w=1u l=1u ; narrow diode for a large Vsg
xrc pcas pc_sw vss rppd w=1u l=115u ; 30k, about 15 uA
xswc pc_sw en vss vss sg13_lv_nmos w=2u l=0.13u ; cuts the branch when disabled

* kick pbias down until the sense leg conducts
xmdet sense pbias vdd vdd sg13_lv_pmos w=2u l=1u ; 5 uA sense leg
xmsink sense en vss vss sg13_lv_nmos w=0.15u l=10u ; about 1 uA, loses to the sense leg
xnor_kick kick sense en_b vdd vss sg13g2_nor2_1
xmkick pbias kick vss vss sg13_lv_nmos w=0.3u l=1u ; weak pull, avoids a current surge

* mirror 50 uA units to the ports
* The pump takes 37.5 uA, which puts the crossover near 2.1 MHz and the phase margin some
* 5 degrees above 50 at slow, where a whole unit left it at 50.0.
xo_cp scp pbias vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ; three quarters of a unit, Icp near 300 uA
xc_cp icp pcas scp vdd sg13_lv_pmos w=15u l=0.5u ng=3 ; cascode
xo_v0 sv0 pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; two units
xc_v0 ivco0 pcas sv0 vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; cascode
xo_v1 sv1 pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; two units
xc_v1 ivco1 pcas sv1 vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; cascode
xo_p0 sp0 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_p0 ipre0 pcas sp0 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_p1 sp1 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_p1 ipre1 pcas sp1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_t0 st0 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_t0 itap0 pcas st0 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_t1 st1 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_t1 itap1 pcas st1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_b0 sb0 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_b0 ibuf0 pcas sb0 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_b1 sb1 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_b1 ibuf1 pcas sb1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_b2 sb2 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_b2 ibuf2 pcas sb2 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode
xo_b3 sb3 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; unit
xc_b3 ibuf3 pcas sb3 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; cascode

* set vmid at 11/24 of vdd
* The string is stiff because in hold vmid takes the charge of C1 through R1 of the loop filter.
xswm mtop en_b vdd vdd sg13_lv_pmos w=40u l=0.13u ; under 10 ohm against 2k
xrmt mtop vmid vss rppd w=2u l=6.7u ; about 1.1k with its heads
xrmb vmid vss vss rppd w=2u l=6.25u ; about 0.95k, 0.5k seen at vmid, 0.6 mA

* add wire loads
xw1 pbias vss cparasitic c=20f ; runs along every mirror
xw2 pcas vss cparasitic c=15f ; runs along every cascode
xw3 vref vss cparasitic c=2f
xw4 vraw vss cparasitic c=2f
xw5 dtop vss cparasitic c=2f
xw6 dref vss cparasitic c=2f
xw7 vr vss cparasitic c=2f
xw8 tail vss cparasitic c=2f
xw9 da vss cparasitic c=2f
xw10 pc_sw vss cparasitic c=2f
xw11 sense vss cparasitic c=2f
xw12 kick vss cparasitic c=2f
xw13 en_b vss cparasitic c=2f
xw14 mtop vss cparasitic c=2f
xw15 scp vss cparasitic c=2f
xw16 sv0 vss cparasitic c=2f
xw17 sv1 vss cparasitic c=2f
xw18 sp0 vss cparasitic c=2f
xw19 sp1 vss cparasitic c=2f
xw20 st0 vss cparasitic c=2f
xw21 st1 vss cparasitic c=2f
xw22 sb0 vss cparasitic c=2f
xw23 sb1 vss cparasitic c=2f
xw24 sb2 vss cparasitic c=2f
xw25 sb3 vss cparasitic c=2f
xw26 foot vss cparasitic c=2f
.ends
