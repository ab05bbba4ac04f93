* clock output buffer
.subckt output_buffer inp inn out ibias vdd vss

* couple the tank onto the pair gates
xcip inp gp cap_cmim w=7u l=7u ; 73 fF, 3x the gate node
xcin inn gn cap_cmim w=7u l=7u ; matches xcip
xrbp gp vg vss rppd w=0.5u l=40u ; 21k, 1.5 ns with the cap
xrbn gn vg vss rppd w=0.5u l=40u ; matches xrbp

* set the pair gates at 0.75 vdd
xrga vdd vg vss rppd w=0.5u l=48u ; 25k
xrgb vg vss vss rppd w=0.5u l=145u ; 75k, 12 uA in the string
xcg vg vss cap_cmim w=10u l=10u ; 150 fF, holds vg against kickback

* mirror ibias into the tail
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA diode
xmt tail ibias vss vss sg13_lv_nmos w=72u l=0.5u ng=36 ; 18x, 900 uA

* steer the tail between the loads
xm1 cn gp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1 ; switches with 0.25 V a side
xm2 cp gn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1 ; matches xm1
xrl1 vdd cn vss rppd w=2u l=7.7u ; 1k, 0.9 V swing, 25 ps
xrl2 vdd cp vss rppd w=2u l=7.7u ; matches xrl1

* square up each side with a self-biased inverter
xcap cp ap cap_cmim w=10u l=10u ; 150 fF, keeps 90 % of the CML swing
xcan cn an cap_cmim w=10u l=10u ; matches xcap
xn_a xa ap vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; fan-out 1, gain at slow and cold
xp_a xa ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; twice the NMOS for a mid trip point
xrf_a xa ap vss rppd w=0.5u l=50u ; 26k, holds the input at the trip point
xn_b xb an vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; matches xn_a
xp_b xb an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xrf_b xb an vss rppd w=0.5u l=50u

* build up both paths
xn_c xc xa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; fan-out 1
xp_c xc xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn_d xd xb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; matches xn_c
xp_d xd xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn_e xe xc vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; loads xc like half the driver loads xd
xp_e xe xc vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=4

* drive out from both paths at once
* The halves are shorted because xe and xd carry the same phase with opposite duty
* errors. Each output edge then lands midway between them, which holds 50 % at slow and cold.
xn_oa out xe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; half driver, 32 fF of pins and wire
xp_oa out xe vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=4
xn_ob out xd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; other half
xp_ob out xd vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=4

* add wire loads
xw1 gp vss cparasitic c=6f ; wire and bottom plate
xw2 gn vss cparasitic c=6f ; wire and bottom plate
xw3 vg vss cparasitic c=2f
xw4 tail vss cparasitic c=2f
xw5 cn vss cparasitic c=2f
xw6 cp vss cparasitic c=2f
xw7 an vss cparasitic c=5f ; wire and bottom plate
xw8 ap vss cparasitic c=5f ; wire and bottom plate
xw9 xa vss cparasitic c=2f
xw10 xb vss cparasitic c=2f
xw11 xc vss cparasitic c=2f
xw12 xd vss cparasitic c=3f ; runs to the output stage
xw13 xe vss cparasitic c=2f
xw14 out vss cparasitic c=2f
xw15 ibias vss cparasitic c=2f
.ends
