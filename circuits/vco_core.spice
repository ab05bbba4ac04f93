* Current-reuse VCO core

.subckt vco_core tp tn gp gn vtune ibias vdd vss

* mirror ibias into the tail
xmd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4           ; low Vov, tail headroom
xmt tail ibias vss vss sg13_lv_nmos w=268u l=0.5u ng=134        ; 33.5x, 3.1 mA, under 4 mA fast

* cross-couple the PMOS pair, which carries the whole core current
xmp1 tp tn vdd vdd sg13_lv_pmos w=256u l=0.13u ng=64 rfmode=1   ; wide for gm/Id
xmp2 tn tp vdd vdd sg13_lv_pmos w=256u l=0.13u ng=64 rfmode=1

* cross-couple the NMOS pair through coupling caps
* Its gates sit at 0.7 vdd instead of the tank level, which leaves the tail about 0.25 V.
xmn1 tp gn1 tail vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1   ; 10/74 of the NMOS current
xmn2 tn gp1 tail vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xcn1 tn gn1 cap_cmim w=10u l=10u                                ; 0.86 of the swing at the gate
xcn2 tp gp1 cap_cmim w=10u l=10u
xrn1 gn1 vn vss rppd w=0.5u l=9.5u                              ; 5k, settles in 1 ns, 2 % of the tank loss
xrn2 gp1 vn vss rppd w=0.5u l=9.5u

* drive the coupling pair from the other core with a lag
* The series rppd against the gate capacitance delays the coupling current by about 40 deg,
* which favours the rotation where Q lags I and starves the reversed one.
xmc1 tp gpl tail vss sg13_lv_nmos w=96u l=0.13u ng=24 rfmode=1  ; coupling ratio 0.7 or more
xmc2 tn gnl tail vss sg13_lv_nmos w=96u l=0.13u ng=24 rfmode=1
xrgp gp gpa vss rppd w=2u l=1.47u                                ; 225 ohm, 40 deg lag, wide so the ends match
xrgn gn gna vss rppd w=2u l=1.47u
xcgp gpa gpl cap_cmim w=25u l=25u                               ; large against the gate
xcgn gna gnl cap_cmim w=25u l=25u

* neutralise the coupling pair
* Its drain swings about twice its gate and leads it by about 125 deg, so the Cgd current
* looks like a conductance on the gate and cuts the lag network output to about half the Q swing.
* Caps from the opposite drain cancel it.
xnp tn gpl cap_cmim w=6u l=6u                                   ; about Cgd of the 96 um pair
xnn tp gnl cap_cmim w=6u l=6u

* bias the coupling gates
xrcp gpl vn vss rppd w=0.5u l=3.6u                              ; 2k, settles in 9 ns, 3 % of the tank loss
xrcn gnl vn vss rppd w=0.5u l=3.6u

* bias the varactor gates one replica Vgs above the middle of the control window
* The replica has the varactor's fingers and length and its source near vmid, so vb follows the
* varactor's threshold and the steep part of every band stays near vmid over process and
* temperature. A fixed share of vdd does not.
xmrs rsink ibias vss vss sg13_lv_nmos w=2u l=1u                 ; about 16 uA from ibias
xmrp rsink rsink vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
xmrq vbr rsink vdd vdd sg13_lv_pmos w=2u l=0.5u                 ; a third, 5.7 uA, 5.3 uA with 0.14 V left at 1.14 V
xmrv vbr vbr vrep vss sg13_lv_nmos w=4u l=0.5u ng=2             ; 2 um fingers, L of the varactor

* divide vdd for the NMOS gate bias and the replica's source, 0.7 vdd and 0.47 vdd
* The replica current is k vdd / R like the divider's, so vrep stays a share of vdd.
xrba vdd vnr vss rppd w=0.5u l=58u
xrbb vnr vrep vss rppd w=0.5u l=45u
xrbc vrep vss vss rppd w=0.5u l=62u                             ; about 20k seen at vrep, 12 uA into the string

* filter the biases well below the loop bandwidth
* Unfiltered, supply ripple on these biases pushed the frequency by about 200 MHz/V. The filters
* take it down about 40 times at 10 MHz and need about 3 us to charge after vdd rises.
xrfb vbr vb vss rppd w=0.5u l=194u                              ; 100k, 250 kHz with xcfb
xrfn vnr vn vss rppd w=0.5u l=194u
xcfb vb vss cap_cmim w=60u l=60u                                ; 5.4 pF, no gate leakage to shift vb
xcfn vn vss cap_cmim w=60u l=60u

* hang the varactors on the tank through coupling caps
* The gate bias resistor is kept at 1.5k so that the gates settle within 3 ns of a vtune step.
xccp tp vgp cap_cmim w=12u l=12u                                ; Kvco with the 2.4 nH coil
xccn tn vgn cap_cmim w=12u l=12u
xrvp vgp vb vss rppd w=0.5u l=2.65u                             ; 1.5k, 2 % of the tank loss
xrvn vgn vb vss rppd w=0.5u l=2.65u
xvp vtune vgp vtune vss sg13_lv_nmos w=28u l=0.5u ng=14 rfmode=1 ; settled Kvco near 175 MHz/V
xvn vtune vgn vtune vss sg13_lv_nmos w=28u l=0.5u ng=14 rfmode=1

* wire loads
xwtp tp vss cparasitic c=5f                                     ; rail across the core
xwtn tn vss cparasitic c=5f
xwtail tail vss cparasitic c=2f
xwgp1 gp1 vss cparasitic c=2f
xwgn1 gn1 vss cparasitic c=2f
xwgpa gpa vss cparasitic c=2f
xwgna gna vss cparasitic c=2f
xwgpl gpl vss cparasitic c=2f
xwgnl gnl vss cparasitic c=2f
xwvgp vgp vss cparasitic c=2f
xwvgn vgn vss cparasitic c=2f
xwvb vb vss cparasitic c=2f
xwvn vn vss cparasitic c=2f
xwvbr vbr vss cparasitic c=2f
xwvnr vnr vss cparasitic c=2f
xwrs rsink vss cparasitic c=2f
xwrep vrep vss cparasitic c=2f
xwib ibias vss cparasitic c=2f
xwvt vtune vss cparasitic c=2f
.ends vco_core
