* Tank tap buffer

.subckt tap_buffer inp inn outp outn ibias vdd vss

* mirror itap into the tail
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u                ; 50 uA diode
xmt tail ibias vss vss sg13_lv_nmos w=64u l=0.5u ng=32          ; 32x, 1.6 mA nominal

* couple the tank onto the pair gates
xcip inp gp cap_cmim w=6u l=6u                                  ; about 5x the gate
xcin inn gn cap_cmim w=6u l=6u
xrbp gp vg vss rppd w=0.5u l=38u                                ; 20k, 1 ns with the cap
xrbn gn vg vss rppd w=0.5u l=38u

* set the gate bias near 0.7 vdd
xrga vdd vg vss rppd w=0.5u l=54u
xrgb vg vss vss rppd w=0.5u l=125u                              ; about 12 uA in the string
xcg vg vss cap_cmim w=10u l=10u

* switch the tail current between the loads
* The outputs sit near 0.95 V with about 0.4 V single-ended (0.8 V differential) peak to peak
* at 4.5 GHz into one prescaler input, which couples them in through its own caps.
xm1 outn gp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1    ; small load on the tank
xm2 outp gn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xrl1 vdd outn vss rppd w=2u l=3.1u                              ; 400 ohm
xrl2 vdd outp vss rppd w=2u l=3.1u

* wire loads
xwgp gp vss cparasitic c=4f                                     ; wire and bottom plate
xwgn gn vss cparasitic c=4f
xwvg vg vss cparasitic c=2f
xwtail tail vss cparasitic c=2f
xwop outp vss cparasitic c=2f
xwon outn vss cparasitic c=2f
xwib ibias vss cparasitic c=2f
.ends tap_buffer
