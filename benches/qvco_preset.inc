* QVCO bias presets

* hold every AC-coupled bias node of both cores at a value that the deck sets by alterparam
* Each node is charged by the step of the tank common mode as the oscillation starts, and vn and vb
* then take about 0.8 us to return through their 100k filters. A deck presets each node at its
* operating point less the step that a short start-up run shows, so the step lands it at its
* operating point and the read can open once the fast nodes have settled.
.param preset_i_vn=0 preset_i_vb=0 preset_i_gpl=0 preset_i_gnl=0
.param preset_i_gp1=0 preset_i_gn1=0 preset_i_vgp=0 preset_i_vgn=0
.param preset_q_vn=0 preset_q_vb=0 preset_q_gpl=0 preset_q_gnl=0
.param preset_q_gp1=0 preset_q_gn1=0 preset_q_vgp=0 preset_q_vgn=0
.ic v(xqvco.xcorei.vn)={preset_i_vn} v(xqvco.xcorei.vb)={preset_i_vb}
.ic v(xqvco.xcorei.gpl)={preset_i_gpl} v(xqvco.xcorei.gnl)={preset_i_gnl}
.ic v(xqvco.xcorei.gp1)={preset_i_gp1} v(xqvco.xcorei.gn1)={preset_i_gn1}
.ic v(xqvco.xcorei.vgp)={preset_i_vgp} v(xqvco.xcorei.vgn)={preset_i_vgn}
.ic v(xqvco.xcoreq.vn)={preset_q_vn} v(xqvco.xcoreq.vb)={preset_q_vb}
.ic v(xqvco.xcoreq.gpl)={preset_q_gpl} v(xqvco.xcoreq.gnl)={preset_q_gnl}
.ic v(xqvco.xcoreq.gp1)={preset_q_gp1} v(xqvco.xcoreq.gn1)={preset_q_gn1}
.ic v(xqvco.xcoreq.vgp)={preset_q_vgp} v(xqvco.xcoreq.vgn)={preset_q_vgn}
