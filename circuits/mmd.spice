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

* keep b high while a floats low
* The keeper holds b through a long clock-high phase. An input that falls just
* after the edge lets n1 share its charge with a, and the dip of the clock at
* the previous cell's own edge lifts a to about 0.4 V, where xn3 drained b at ff
* and 125 C.
xp6 b qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; 24 uA at b = 1 V over 14 uA of xn3 at ff 125 C, a fifth of the evaluate pair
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

* sample not(s ? q : d) on the rising clock edge, TSPC
.subckt mmd_tspcmux qb clk d q s vdd vss
xp0 sb s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; light load on the select
xn0 sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xp0
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; three in series, a rises within a VCO period
xp2 n2 d n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp1
xp3 n2 sb n1 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp1
xp4 a q n2 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp1
xp5 a s n2 vdd sg13_lv_pmos w=1.5u l=0.13u ; as xp1
xn1 a d n3 vss sg13_lv_nmos w=1u l=0.13u ; series pair, not clocked
xn2 n3 sb vss vss sg13_lv_nmos w=0.5u l=0.13u ; select, light load
xn3 a q n4 vss sg13_lv_nmos w=1u l=0.13u ; as xn1
xn4 n4 s vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xn2
xp6 b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; precharge within a VCO period at slow
xn5 b a n5 vss sg13_lv_nmos w=1u l=0.13u ; evaluate
xn6 n5 clk vss vss sg13_lv_nmos w=0.75u l=0.13u ; as xn5, light clock load
xp7 qb b vdd vdd sg13_lv_pmos w=1u l=0.13u ; one sg13g2_inv_2 input
xn7 qb clk n6 vss sg13_lv_nmos w=1u l=0.13u ; as xp7
xn8 n6 b vss vss sg13_lv_nmos w=1u l=0.13u ; as xp7
xw_sb sb vss cparasitic c=1f
xw_a a vss cparasitic c=1f
xw_b b vss cparasitic c=1f
xw_qb qb vss cparasitic c=1f
.ends mmd_tspcmux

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

* retime the end-of-cycle pulse on the input clock
* mod2 trails the edge of in that launches it, through f1 and f2, by about half
* an input period at fast and more than one at slow, so no fixed edge of in can
* sample it at every corner. The flop takes mod2 only on the edges of in that
* raise f1, two input periods after its launch, and holds its state on the others.
xr mod2b_in in mod2 mod2_in f1 vdd vss mmd_tspcmux
xi mod2_in mod2b_in vdd vss sg13g2_inv_2 ; latch gates, div buffer and hold input

* latch the word on the retimed pulse
* The latches close on mod2_in, which div follows through its buffer as it
* followed mod2 before the retiming, so a word that the logic changes on div is
* still taken whole. Every cell and the prescaler read it after they close.
xtie one vdd vss sg13g2_tiehi ; keeps the latch resets off
xl0 p0r p0 mod2_in one vdd vss sg13g2_dllrq_1
xl1 l1 p1 mod2_in one vdd vss sg13g2_dllrq_1
xl2 l2 p2 mod2_in one vdd vss sg13g2_dllrq_1
xl3 l3 p3 mod2_in one vdd vss sg13g2_dllrq_1

* buffer the retimed pulse as div
* div is high for eight VCO periods, plus one when p0 is set and two when p1 is
* set (duty 29 to 49 %). The PFD and the logic use its rising edge only.
xbd div mod2_in vdd vss sg13g2_buf_4 ; PFD clock pin and route

* add the wire loads
xw_in in vss cparasitic c=3f
xw_f1 f1 vss cparasitic c=3f
xw_f2 f2 vss cparasitic c=3f
xw_mod1 mod1 vss cparasitic c=2f
xw_mod2 mod2 vss cparasitic c=4f
xw_mod2b_in mod2b_in vss cparasitic c=2f
xw_mod2_in mod2_in vss cparasitic c=4f
xw_l1 l1 vss cparasitic c=2f
xw_l2 l2 vss cparasitic c=2f
xw_l3 l3 vss cparasitic c=2f
xw_one one vss cparasitic c=2f
.ends mmd
