* Phase-frequency detector

.subckt pfd ref div up upb dn dnb vdd vss

* Tie D high
xtie hi vdd vss sg13g2_tiehi

* Catch the edges
xfup qup qupn ref hi rstb vdd vss sg13g2_dfrbp_1 ; kit flip-flop
xfdn qdn qdnn div hi rstb vdd vss sg13g2_dfrbp_1 ; kit flip-flop

* Clear both flip-flops
* The delay cell holds RESET_B low until both flip-flops have cleared, so no dead zone is left.
xrst rstn qup qdn vdd vss sg13g2_nand2_1 ; light load on Q
xrdly rstb rstn vdd vss sg13g2_dlygate4sd1_1 ; 140 ps typical, 190 ps slow

* Drive the pump
* Q and Q_N take the same buffer, so up and upb cross within one inverter of the flip-flop.
xdup up qup vdd vss sg13g2_buf_2 ; one gate input in the pump
xdupb upb qupn vdd vss sg13g2_buf_2 ; same as up
xddn dn qdn vdd vss sg13g2_buf_2 ; same as up
xddnb dnb qdnn vdd vss sg13g2_buf_2 ; same as up

* Wire loads
xw1 hi vss cparasitic c=2f
xw2 qup vss cparasitic c=2f
xw3 qupn vss cparasitic c=2f
xw4 qdn vss cparasitic c=2f
xw5 qdnn vss cparasitic c=2f
xw6 rstn vss cparasitic c=2f
xw7 rstb vss cparasitic c=3f
.ends
