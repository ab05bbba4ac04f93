* Cascoded charge pump
.subckt charge_pump up upb dn dnb out hold vmid ibias vdd vss

* Take the reference
* The diode is cascoded like every output branch, so the 8:1 ratio holds with the bottom
* devices near 0.15 V. The port sits at one gate-source voltage (about 0.42 V).
xmn0 xr ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ; unit, 38 uA at typical (3/4 of a bias unit)
xmn0c ibias vcn xr vss sg13_lv_nmos w=10u l=0.3u ng=2 ; unit cascode

* Sink eight units
xmn1 xn ibias vss vss sg13_lv_nmos w=80u l=1u ng=16 ; 300 uA at typical, 253 slow, 360 fast
xmn1c yn vcn xn vss sg13_lv_nmos w=80u l=0.3u ng=16 ; low Vdsat for out = 0.30 V

* Steer the sink
xmn3 out gn3 yn vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 9 mV drop at out = 0.30 V, typical
xmn4 dumpn gn4 yn vss sg13_lv_nmos w=40u l=0.13u ng=8 ; matches xmn3
xmn3d out gn4 out vss sg13_lv_nmos w=20u l=0.13u ng=4 ; half size, takes the channel charge
xmn4d dumpn gn3 dumpn vss sg13_lv_nmos w=20u l=0.13u ng=4 ; balances gate loads
xmpdn dumpn dumpn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; dump near 0.58 V at 300 uA

* Sink the offset
xmn6 xo ibias vss vss sg13_lv_nmos w=8.3u l=1u ng=2 ; 30 uA at typical, 10 % of Icp
xmn6c out vcno xo vss sg13_lv_nmos w=8.3u l=0.3u ng=2 ; same density as the sink

* Copy one unit to the PMOS side
xmn5 x5 ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ; unit
xmn5c pref vcn x5 vss sg13_lv_nmos w=10u l=0.3u ng=2 ; unit cascode
xmp0c pref vcp xp0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 ; unit cascode
xmp0 xp0 pref vdd vdd sg13_lv_pmos w=30u l=1u ng=6 ; unit, three times the NMOS width

* Source eight units
xmp1 xp pref vdd vdd sg13_lv_pmos w=240u l=1u ng=48 ; 300 uA at typical
xmp1c yp vcp xp vdd sg13_lv_pmos w=240u l=0.3u ng=48 ; low Vdsat for out = 0.80 V at 1.14 V

* Steer the source
xmp3 out gp3 yp vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; 18 mV drop at out = 0.80 V, typical
xmp4 dumpp gp4 yp vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; matches xmp3
xmp3d out gp4 out vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; half size, takes the channel charge
xmp4d dumpp gp3 dumpp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; balances gate loads
xmndp dumpp dumpp vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; dump near 0.62 V at 300 uA

* Drive the switches
* Hold forces both output switches off and both dump switches on. Each gate sees one
* two-input cell and one inverter, so the four edges stay within a few tens of picoseconds.
xhinv holdb hold vdd vss sg13g2_inv_1 ; two gate inputs
xgp3 gp3n upb hold vdd vss sg13g2_nor2_2 ; gates the output switch
xgp3b gp3 gp3n vdd vss sg13g2_inv_8 ; 120 um of PMOS gate
xgp4 gp4n up holdb vdd vss sg13g2_nand2_2 ; gates the dump switch
xgp4b gp4 gp4n vdd vss sg13g2_inv_8 ; 120 um of PMOS gate
xgn3 gn3n dn holdb vdd vss sg13g2_nand2_2 ; gates the output switch
xgn3b gn3 gn3n vdd vss sg13g2_inv_4 ; 60 um of NMOS gate
xgn4 gn4n dnb hold vdd vss sg13g2_nor2_2 ; gates the dump switch
xgn4b gn4 gn4n vdd vss sg13g2_inv_4 ; 60 um of NMOS gate

* Bias the NMOS cascodes
* The long bottom device runs in triode and sets the drain voltage of the unit devices.
xmn7 pg ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ; half unit, saves power
xmp7 pg pg vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ; half unit
xmp8 vcn pg vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ; half unit
xmncd vcn vcn nb vss sg13_lv_nmos w=5u l=0.3u ng=1 ; cascode density
xmncb nb vcn vss vss sg13_lv_nmos w=3u l=2u ng=1 ; about 0.15 V
xcvcn vcn vss cap_cmim w=25u l=25u ; 0.94 pF against switching kick

* Bias the PMOS cascodes
xmn8 vcp ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ; half unit, saves power
xmpcd vcp vcp pb vdd sg13_lv_pmos w=15u l=0.3u ng=3 ; cascode density
xmpcb pb vcp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; about 0.15 V
xcvcp vdd vcp cap_cmim w=25u l=25u ; 0.94 pF against switching kick

* Hold at vmid
* The offset sink has its own cascode gate, pulled low in hold. It is small, so the
* shared gate barely moves when hold is released.
xtnn vcn holdb vcno vss sg13_lv_nmos w=2u l=0.13u ng=1 ; pass gate
xtnp vcn hold vcno vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pass gate
xtno vcno hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cuts the offset sink
xhon out hold vmid vss sg13_lv_nmos w=60u l=0.13u ng=12 ; about 35 Ohm tie with xhop
xhop out holdb vmid vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; small against R1 as C1 drains

* Wire loads
xw1 ibias vss cparasitic c=3f
xw2 xr vss cparasitic c=2f
xw3 xn vss cparasitic c=4f
xw4 yn vss cparasitic c=3f
xw5 dumpn vss cparasitic c=2f
xw6 xo vss cparasitic c=2f
xw7 x5 vss cparasitic c=2f
xw8 pref vss cparasitic c=4f
xw9 xp0 vss cparasitic c=2f
xw10 xp vss cparasitic c=6f
xw11 yp vss cparasitic c=4f
xw12 dumpp vss cparasitic c=2f
xw13 pg vss cparasitic c=2f
xw14 vcn vss cparasitic c=3f
xw15 nb vss cparasitic c=2f
xw16 vcp vss cparasitic c=3f
xw17 pb vss cparasitic c=2f
xw18 holdb vss cparasitic c=2f
xw19 vcno vss cparasitic c=2f
xw20 gp3n vss cparasitic c=1f
xw21 gp3 vss cparasitic c=4f
xw22 gp4n vss cparasitic c=1f
xw23 gp4 vss cparasitic c=4f
xw24 gn3n vss cparasitic c=1f
xw25 gn3 vss cparasitic c=3f
xw26 gn4n vss cparasitic c=1f
xw27 gn4 vss cparasitic c=3f
xw28 out vss cparasitic c=5f
.ends
