* Prescalers behind the QVCO tap buffers

* hold both at divide by 2 through a tie cell
xtiep ctl 0 0 sg13g2_tielo
xwctl ctl 0 cparasitic c=15f
xprei tip tin ctl ctl pre ipre0 vdd 0 prescaler
xpreq tqp tqn ctl ctl pred ipre1 vdd 0 prescaler

* load each with the MMD's first clock inputs and its route
xmmdia preb pre vdd 0 sg13g2_inv_8
xmmdib preb pre vdd 0 sg13g2_inv_1
xmmdic preb pre vdd 0 sg13g2_inv_1
xmmdid preb pre vdd 0 sg13g2_inv_1
xmmdie preb pre vdd 0 sg13g2_inv_2
xmmdqa predb pred vdd 0 sg13g2_inv_8
xmmdqb predb pred vdd 0 sg13g2_inv_1
xmmdqc predb pred vdd 0 sg13g2_inv_1
xmmdqd predb pred vdd 0 sg13g2_inv_1
xmmdqe predb pred vdd 0 sg13g2_inv_2
xwpre pre 0 cparasitic c=15f
xwpred pred 0 cparasitic c=15f
xwpreb preb 0 cparasitic c=10f
xwpredb predb 0 cparasitic c=10f

* start the latches from a set state
* The operating point does not converge with the CML latches balanced.
.ic v(xprei.ckp)={vdd-0.1} v(xprei.ckn)={vdd-0.5} v(xprei.nb)={vdd}
.ic v(xprei.q1p)={vdd-0.5} v(xprei.q1n)={vdd} v(xprei.q2p)={vdd-0.5} v(xprei.q2n)={vdd}
.ic v(xprei.m1p)={vdd} v(xprei.m1n)={vdd-0.5} v(xprei.m2p)={vdd-0.5} v(xprei.m2n)={vdd}
.ic v(xpreq.ckp)={vdd-0.1} v(xpreq.ckn)={vdd-0.5} v(xpreq.nb)={vdd}
.ic v(xpreq.q1p)={vdd-0.5} v(xpreq.q1n)={vdd} v(xpreq.q2p)={vdd-0.5} v(xpreq.q2n)={vdd}
.ic v(xpreq.m1p)={vdd} v(xpreq.m1n)={vdd-0.5} v(xpreq.m2p)={vdd-0.5} v(xpreq.m2n)={vdd}
