* TSPC multi-modulus divider

* sample nand(x, y) on the rising clock edge, TSPC
.subckt mmd_tspc2 qb clk x y vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; feeds both pull-ups
xp2 a x n1 vdd sg13_lv_pmos w=2u l=0.13u ; two series PMOS
xp3 a y n1 vdd sg13_lv_pmos w=2u l=0.13u ; as xp2
xn1 a x n2 vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2.25 GHz
xn2 n2 y vss vss sg13_lv_nmos w=1.2u l=0.13u ; as xn1
xp4 b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; precharge
xn3 b a n3 vss sg13_lv_nmos w=1.5u l=0.13u ; evaluate
xn4 n3 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn3
xp5 qb b vdd vdd sg13_lv_pmos w=2u l=0.13u ; output pull-up
xn5 qb clk n4 vss sg13_lv_nmos w=1.5u l=0.13u ; output pull-down
xn6 n4 b vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn5
xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=2f
.ends mmd_tspc2

* sample nand(x, y) with an output strong enough to clock the next cell
.subckt mmd_tspc2s qb clk x y vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; as mmd_tspc2
xp2 a x n1 vdd sg13_lv_pmos w=2u l=0.13u ; as mmd_tspc2
xp3 a y n1 vdd sg13_lv_pmos w=2u l=0.13u ; as mmd_tspc2
xn1 a x n2 vss sg13_lv_nmos w=1.2u l=0.13u ; as mmd_tspc2
xn2 n2 y vss vss sg13_lv_nmos w=1.2u l=0.13u ; as mmd_tspc2
xp4 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; precharge, larger output load
xn3 b a n3 vss sg13_lv_nmos w=2u l=0.13u ; evaluate, larger output load
xn4 n3 clk vss vss sg13_lv_nmos w=2u l=0.13u ; as xn3
xp5 qb b vdd vdd sg13_lv_pmos w=5u l=0.13u ; 30 fF of next-cell clock
xn5 qb clk n4 vss sg13_lv_nmos w=4u l=0.13u ; as xp5
xn6 n4 b vss vss sg13_lv_nmos w=4u l=0.13u ; as xp5
xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=3f
.ends mmd_tspc2s

* sample nand(x, y, z) on the rising clock edge, TSPC
.subckt mmd_tspc3 qb clk x y z vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; feeds three pull-ups
xp2 a x n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel, one conducts
xp3 a y n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp2
xp4 a z n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp2
xn1 a x n2 vss sg13_lv_nmos w=1.5u l=0.13u ; three in series
xn2 n2 y n3 vss sg13_lv_nmos w=1.5u l=0.13u ; as xn1
xn3 n3 z vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn1
xp5 b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; precharge
xn4 b a n4 vss sg13_lv_nmos w=1.5u l=0.13u ; evaluate
xn5 n4 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn4
xp6 qb b vdd vdd sg13_lv_pmos w=2u l=0.13u ; output pull-up
xn6 qb clk n5 vss sg13_lv_nmos w=1.5u l=0.13u ; output pull-down
xn7 n5 b vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn6
xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=2f
.ends mmd_tspc3

* sample nand(x, y, z) with an output strong enough to drive the modulus inverter fast
.subckt mmd_tspc3s qb clk x y z vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; feeds three pull-ups
xp2 a x n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; parallel, one conducts
xp3 a y n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp2
xp4 a z n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp2
xn1 a x n2 vss sg13_lv_nmos w=1.5u l=0.13u ; three in series
xn2 n2 y n3 vss sg13_lv_nmos w=1.5u l=0.13u ; as xn1
xn3 n3 z vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn1
xp5 b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; precharge
xn4 b a n4 vss sg13_lv_nmos w=1.5u l=0.13u ; evaluate
xn5 n4 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ; as xn4
xp6 qb b vdd vdd sg13_lv_pmos w=4u l=0.13u ; output pull-up, modulus loop
xn6 qb clk n5 vss sg13_lv_nmos w=3u l=0.13u ; output pull-down, modulus loop
xn7 n5 b vss vss sg13_lv_nmos w=3u l=0.13u ; as xn6
xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=2f
.ends mmd_tspc3s

* divide by 2, or by 3 once per cycle when modin and p are high
* The next cell is clocked by q1b, so it moves when q1 falls. This gives the
* previous cell two of its input cycles to see modout.
.subckt mmd_cell clk modin p fo modout vdd vss
xfa fo clk fo q2b vdd vss mmd_tspc2s
xfb q2b clk q1 modin p vdd vss mmd_tspc3
xfc mb clk modin fo q2b vdd vss mmd_tspc3s
xi1 q1 fo vdd vss sg13g2_inv_1 ; one flip-flop input
xi3 modout mb vdd vss sg13g2_inv_8 ; route and prescaler switch
xw_q1 q1 vss cparasitic c=2f
xw_q2b q2b vss cparasitic c=2f
xw_mod modout vss cparasitic c=2f
.ends mmd_cell

* divide by 2 or 3 as the last cell, modin high, so modout is q1
.subckt mmd_last clk p q1 vdd vss
xfa q1b clk q1b q2b vdd vss mmd_tspc2
xfb q2b clk q1 p vdd vss mmd_tspc2
xi1 q1 q1b vdd vss sg13g2_inv_1 ; drives the output buffer
xw_q1 q1 vss cparasitic c=2f
xw_q2b q2b vss cparasitic c=2f
.ends mmd_last

.subckt mmd in p0 p1 p2 p3 mod p0r div vdd vss

* chain the three cells
xc1 in mod1 l1 f1 mod vdd vss mmd_cell
xc2 f1 mod2 l2 f2 mod1 vdd vss mmd_cell
xc3 f2 l3 mod2 vdd vss mmd_last

* latch the word on the end-of-cycle pulse
* The latches close on the rising edge of the last cell's q1 and stay closed
* while it is high, so the cells read a steady word eight VCO periods later.
xtie one vdd vss sg13g2_tiehi ; keeps the latch resets off
xl0 p0r p0 mod2 one vdd vss sg13g2_dllrq_1
xl1 l1 p1 mod2 one vdd vss sg13g2_dllrq_1
xl2 l2 p2 mod2 one vdd vss sg13g2_dllrq_1
xl3 l3 p3 mod2 one vdd vss sg13g2_dllrq_1

* buffer the last cell's q1 as div
* div rises eight VCO periods before the cells read the word, and is high for
* those eight periods (duty 26 % at N = 31, 35 % at N = 23).
xbd div mod2 vdd vss sg13g2_buf_4 ; PFD clock pin and route

* add the wire loads
xw_in in vss cparasitic c=3f
xw_f1 f1 vss cparasitic c=3f
xw_f2 f2 vss cparasitic c=3f
xw_mod1 mod1 vss cparasitic c=2f
xw_mod2 mod2 vss cparasitic c=4f
xw_l1 l1 vss cparasitic c=2f
xw_l2 l2 vss cparasitic c=2f
xw_l3 l3 vss cparasitic c=2f
xw_one one vss cparasitic c=2f
.ends mmd
