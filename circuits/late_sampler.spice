* Late sampler

* sample the complement of x on the rising clock edge, TSPC
* Kit flip-flops cannot shift at the prescaler's 2.04 GHz at slow (clock to Q and setup take
* about 0.5 ns), so the clock is halved first. The stage is the MMD's TSPC flip-flop, which
* runs above 2.3 GHz at slow, with the keeper that holds its precharged node at 125 C.
* The clock stops whenever the dummy prescaler is off, so each node that the stage leaves
* undriven at a static clock has a weak keeper: a with the clock high, b once it has been
* discharged, and qb with the clock low. The stage is then pseudo-static at either level.
.subckt late_tspc qb clk x vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; feeds both pull-ups
xp2 a x n1 vdd sg13_lv_pmos w=2u l=0.13u ; as in the MMD, second input tied high
xp3 a vdd n1 vdd sg13_lv_pmos w=2u l=0.13u ; held off
xn1 a x n2 vss sg13_lv_nmos w=1.2u l=0.13u ; series pair as in the MMD
xn2 n2 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ; held on
xp4 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; precharge
xn3 b a n3 vss sg13_lv_nmos w=2u l=0.13u ; evaluate
xn4 n3 clk vss vss sg13_lv_nmos w=2u l=0.13u ; as xn3
xp5 qb b vdd vdd sg13_lv_pmos w=5u l=0.13u ; one buffer, one inverter and one TSPC input
xn5 qb clk n4 vss sg13_lv_nmos w=4u l=0.13u ; as xp5
xn6 n4 b vss vss sg13_lv_nmos w=4u l=0.13u ; as xp5
xp6 b qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; keeper, a fifth of the evaluate pair as in the MMD

* keep a
xpa ak a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; smallest inverter, under 1 fF on a
xna ak a vss vss sg13_lv_nmos w=0.15u l=0.13u ; as xpa
xpfa a ak vdd vdd sg13_lv_pmos w=0.15u l=1u ; about 10 uA, a fiftieth of the input stack
xnfa a ak vss vss sg13_lv_nmos w=0.15u l=1u ; as xpfa

* keep b low while qb is high
* The clock in series keeps it off the precharge. At the rising edge it holds on only until qb
* falls, about 30 ps, which takes some 10 mV off b.
xnkb b qb nk vss sg13_lv_nmos w=0.15u l=0.5u ; weak, against the keeper xp6
xnkc nk clk vss vss sg13_lv_nmos w=0.15u l=0.13u ; off during the precharge

* keep qb
xpq qk qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpa
xnq qk qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; as xpa
xpfq qb qk vdd vdd sg13_lv_pmos w=0.15u l=1u ; about 10 uA against 5 um drivers
xnfq qb qk vss vss sg13_lv_nmos w=0.15u l=1u ; as xpfq

xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=3f
xw_ak ak vss cparasitic c=0.5f
xw_qk qk vss cparasitic c=0.5f
.ends late_tspc

.subckt late_sampler ref div up dn pclk late vdd vss

* Tie D high
xtie hi vdd vss sg13g2_tiehi

* Halve the prescaler clock on each of its edges
* Each edge of pclk starts one of four half-rate clocks, half a prescaler period apart. A
* toggle and a copy one period behind it serve each edge, and all four rise through the same
* TSPC and buffer, because the toggle's own fall is slower than its rise.
xbck pck pclk vdd vss sg13g2_buf_8 ; two TSPC clocks and the inverter, about 30 fF at 2 GHz
xbckn pckn pck vdd vss sg13g2_inv_8 ; two TSPC clocks, about 22 fF
xtr cr pck cr vdd vss late_tspc ; divides by 2
xtrn crn cr vdd vss sg13g2_inv_1
xtr2 cr2 pck crn vdd vss late_tspc ; follows cr one period later
xtr2l cr2l cr2 vdd vss sg13g2_inv_1 ; load as on cr
xtf cf pckn cf vdd vss late_tspc ; as xtr on the falling edge
xtfn cfn cf vdd vss sg13g2_inv_1
xtf2 cf2 pckn cfn vdd vss late_tspc
xtf2l cf2l cf2 vdd vss sg13g2_inv_1
xca ca cr vdd vss sg13g2_buf_2 ; four clock pins
xcb cb cr2 vdd vss sg13g2_buf_2 ; as xca
xcc cc cf vdd vss sg13g2_buf_2 ; as xca
xcd cd cf2 vdd vss sg13g2_buf_2 ; as xca

* Time the reference sample
* The sample is counted in prescaler periods, which neither passives nor transistors move. The
* flip-flop set by the edge releases four two-stage shift registers, one on each half-rate
* clock, and the sample fires once all four are full, 3.5 to 4 prescaler periods later (1.72
* to 2.04 ns over 3.92 to 4.08 GHz). A single register would leave a whole period of spread.
* The full registers reach the sample clock through a NAND and an inverter, which stand for
* the reset path's own gates, so the flag reads the phase offset rather than UP's width, with
* its window at 1.65 to 2.12 ns over the corners and crossings. The same NAND clears the
* flip-flop for the next edge.
xosr osr osrn ref hi rn vdd vss sg13g2_dfrbp_1 ; armed by the edge
xra1 ra1 ra1n ca hi osr vdd vss sg13g2_dfrbp_1 ; held clear until armed
xra2 ra2 ra2n ca ra1 osr vdd vss sg13g2_dfrbp_1
xrb1 rb1 rb1n cb hi osr vdd vss sg13g2_dfrbp_1
xrb2 rb2 rb2n cb rb1 osr vdd vss sg13g2_dfrbp_1
xrc1 rc1 rc1n cc hi osr vdd vss sg13g2_dfrbp_1
xrc2 rc2 rc2n cc rc1 osr vdd vss sg13g2_dfrbp_1
xrd1 rd1 rd1n cd hi osr vdd vss sg13g2_dfrbp_1
xrd2 rd2 rd2n cd rd1 osr vdd vss sg13g2_dfrbp_1
xrn rn ra2 rb2 rc2 rd2 vdd vss sg13g2_nand4_1 ; all four full
xir refd rn vdd vss sg13g2_inv_1 ; sample clock

* Time the divider sample
xosd osd osdn div hi dn4 vdd vss sg13g2_dfrbp_1 ; as xosr
xda1 da1 da1n ca hi osd vdd vss sg13g2_dfrbp_1 ; as xra1
xda2 da2 da2n ca da1 osd vdd vss sg13g2_dfrbp_1
xdb1 db1 db1n cb hi osd vdd vss sg13g2_dfrbp_1
xdb2 db2 db2n cb db1 osd vdd vss sg13g2_dfrbp_1
xdc1 dc1 dc1n cc hi osd vdd vss sg13g2_dfrbp_1
xdc2 dc2 dc2n cc dc1 osd vdd vss sg13g2_dfrbp_1
xdd1 dd1 dd1n cd hi osd vdd vss sg13g2_dfrbp_1
xdd2 dd2 dd2n cd dd1 osd vdd vss sg13g2_dfrbp_1
xdn dn4 da2 db2 dc2 dd2 vdd vss sg13g2_nand4_1 ; as xrn
xid divd dn4 vdd vss sg13g2_inv_1 ; as xir

* Clear the flag while the clock is stopped
* A running clock clears osr about 2 ns after each reference edge. If osr is still set at the
* next edge, no sample has come, so the flag is cleared and held low until the clock returns,
* in place of keeping whatever it held when the clock stopped.
xstop stop stopn ref osr hi vdd vss sg13g2_dfrbp_1 ; osr one reference period on

* Delay UP and DN to the sample flip-flops
* The buffer lowers the window by its own delay, about 90 ps at ss and -40 C, where the window's
* top came nearest its 2.2 ns bound with the prescaler's own duty cycle. Two in series left the
* bottom 63 ps above its 1.5 ns bound at slow, so one centres the window better.
xbu upd up vdd vss sg13g2_buf_1 ; one kit input on UP, as the D pin was
xbd dnd dn vdd vss sg13g2_buf_1 ; as xbu

* Sample and flag
xlup lup lupn refd upd stopn vdd vss sg13g2_dfrbp_1 ; UP at the reference sample
xldn ldn ldnn divd dnd stopn vdd vss sg13g2_dfrbp_1 ; DN at the divider sample
xlate late lup ldn vdd vss sg13g2_or2_2 ; drives the logic block

* Wire loads
xw1 hi vss cparasitic c=2f
xw8 pck vss cparasitic c=3f
xw9 pckn vss cparasitic c=2f
xw10 cr vss cparasitic c=2f
xw11 cf vss cparasitic c=2f
xw12 cr2 vss cparasitic c=2f
xw13 cf2 vss cparasitic c=2f
xw14 crn vss cparasitic c=1f
xw15 cfn vss cparasitic c=1f
xw16 ca vss cparasitic c=5f ; spine past both samplers
xw17 cb vss cparasitic c=5f ; as ca
xw18 cc vss cparasitic c=5f ; as ca
xw19 cd vss cparasitic c=5f ; as ca
xw20 osr vss cparasitic c=4f
xw21 ra1 vss cparasitic c=1f
xw22 ra2 vss cparasitic c=1f
xw23 rb1 vss cparasitic c=1f
xw24 rb2 vss cparasitic c=1f
xw25 rc1 vss cparasitic c=1f
xw26 rc2 vss cparasitic c=1f
xw27 rd1 vss cparasitic c=1f
xw28 rd2 vss cparasitic c=1f
xw29 rn vss cparasitic c=1f
xw30 refd vss cparasitic c=2f
xw31 osd vss cparasitic c=4f
xw32 da1 vss cparasitic c=1f
xw33 da2 vss cparasitic c=1f
xw34 db1 vss cparasitic c=1f
xw35 db2 vss cparasitic c=1f
xw36 dc1 vss cparasitic c=1f
xw37 dc2 vss cparasitic c=1f
xw38 dd1 vss cparasitic c=1f
xw39 dd2 vss cparasitic c=1f
xw40 dn4 vss cparasitic c=1f
xw41 divd vss cparasitic c=2f
xw42 lup vss cparasitic c=2f
xw43 ldn vss cparasitic c=2f
xw44 stopn vss cparasitic c=3f ; to both sample flip-flops
xw46 upd vss cparasitic c=1f
xw48 dnd vss cparasitic c=1f
.ends late_sampler
