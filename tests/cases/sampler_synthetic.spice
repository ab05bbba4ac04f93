* Synthetic late sampler for the load extraction test

.subckt toy_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt toy_flop q clk d rb vdd vss
xn1 q clk mid vss sg13_lv_nmos w=1u l=0.13u
xn2 mid d vss vss sg13_lv_nmos w=1u l=0.13u
xp1 q rb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt toy_gate y a b vdd vss
xi y a vdd vss toy_inv
xn y b vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt toy_tie hi vdd vss
xp hi vss vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt toy_sampler ref div up dn pclk late vdd vss
xtie hi vdd vss toy_tie
xa ra ref hi rn vdd vss toy_flop ; armed by ref
xb rb div hi rn vdd vss toy_flop ; armed by div
xbuf upb up vdd vss toy_inv ; buffers up
xc lup pclk upb hi vdd vss toy_flop
xd ldn rn dn hi vdd vss toy_flop
xg rn ra rb vdd vss toy_gate
xo late lup ldn vdd vss toy_gate
xw ref vss cparasitic c=2f
xwl late vss cparasitic c=2f
.ends
