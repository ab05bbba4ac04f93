* ostiq tank device voltages, bands 0 and 15
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_stand_in.inc
.include benches/qvco_preset.inc
.option method=trap

.control
set num_threads=1

* list every device on the tanks by drain, gate, source and bulk
* Ports of a cell are named by the net they meet above it, so the tank rails read ip, in, qp and qn.
set devices = (
+ corei_mp1 ip                  in                  vddcore             vddcore
+ corei_mp2 in                  ip                  vddcore             vddcore
+ corei_mn1 ip                  xqvco.xcorei.gn1    xqvco.xcorei.tail   0
+ corei_mn2 in                  xqvco.xcorei.gp1    xqvco.xcorei.tail   0
+ corei_mc1 ip                  xqvco.xcorei.gpl    xqvco.xcorei.tail   0
+ corei_mc2 in                  xqvco.xcorei.gnl    xqvco.xcorei.tail   0
+ corei_mt  xqvco.xcorei.tail   ivco0               0                   0
+ corei_vp  vtune               xqvco.xcorei.vgp    vtune               0
+ corei_vn  vtune               xqvco.xcorei.vgn    vtune               0
+ coreq_mp1 qp                  qn                  vddcore             vddcore
+ coreq_mp2 qn                  qp                  vddcore             vddcore
+ coreq_mn1 qp                  xqvco.xcoreq.gn1    xqvco.xcoreq.tail   0
+ coreq_mn2 qn                  xqvco.xcoreq.gp1    xqvco.xcoreq.tail   0
+ coreq_mc1 qp                  xqvco.xcoreq.gpl    xqvco.xcoreq.tail   0
+ coreq_mc2 qn                  xqvco.xcoreq.gnl    xqvco.xcoreq.tail   0
+ coreq_mt  xqvco.xcoreq.tail   ivco1               0                   0
+ coreq_vp  vtune               xqvco.xcoreq.vgp    vtune               0
+ coreq_vn  vtune               xqvco.xcoreq.vgn    vtune               0
+ banki_sw0 xqvco.xbanki.sp0    xqvco.xbanki.on0    xqvco.xbanki.sn0    0
+ banki_sw1 xqvco.xbanki.sp1    xqvco.xbanki.on1    xqvco.xbanki.sn1    0
+ banki_sw2 xqvco.xbanki.sp2    xqvco.xbanki.on2    xqvco.xbanki.sn2    0
+ banki_sw3 xqvco.xbanki.sp3    xqvco.xbanki.on3    xqvco.xbanki.sn3    0
+ bankq_sw0 xqvco.xbankq.sp0    xqvco.xbankq.on0    xqvco.xbankq.sn0    0
+ bankq_sw1 xqvco.xbankq.sp1    xqvco.xbankq.on1    xqvco.xbankq.sn1    0
+ bankq_sw2 xqvco.xbankq.sp2    xqvco.xbankq.on2    xqvco.xbankq.sn2    0
+ bankq_sw3 xqvco.xbankq.sp3    xqvco.xbankq.on3    xqvco.xbankq.sn3    0
+ tapi_m1   tin                 xtapi.gp            xtapi.tail          0
+ tapi_m2   tip                 xtapi.gn            xtapi.tail          0
+ tapq_m1   tqn                 xtapq.gp            xtapq.tail          0
+ tapq_m2   tqp                 xtapq.gn            xtapq.tail          0
+ ob0_m1    xob0.cn             xob0.gp             xob0.tail           0
+ ob0_m2    xob0.cp             xob0.gn             xob0.tail           0
+ ob1_m1    xob1.cn             xob1.gp             xob1.tail           0
+ ob1_m2    xob1.cp             xob1.gn             xob1.tail           0
+ ob2_m1    xob2.cn             xob2.gp             xob2.tail           0
+ ob2_m2    xob2.cp             xob2.gn             xob2.tail           0
+ ob3_m1    xob3.cn             xob3.gp             xob3.tail           0
+ ob3_m2    xob3.cp             xob3.gn             xob3.tail           0
+ )

* keep the largest of every Vgs, Vgd and Vds across both bands
set worst = 0
set worst_at = none

* run band 0 with every switch on, then band 15 with every switch off
foreach band 0 15
  * kick Q a quarter of the band's nominal period after I
  if $band = 0
    set qkick = 0.3676n
  else
    set qkick = 0.3575n
  end

  * solve the operating point of the band
  echo "tank_voltages: band $band, operating point"
  reset
  if $band = 15
    foreach bit 0 1 2 3
      alter vnb{$bit} dc = 0
    end
  end
  op
  foreach core i q
    foreach node vn vb gpl gnl gp1 gn1 vgp vgn
      let value = v(xqvco.xcore{$core}.{$node})
      alterparam preset_{$core}_{$node} = $&value
    end
  end
  destroy all

  * start the oscillator from the operating point and take the step of each bias node
  echo "tank_voltages: band $band, start-up probe to 2.9 ns"
  reset
  if $band = 15
    foreach bit 0 1 2 3
      alter vnb{$bit} dc = 0
    end
  end
  alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
  alter @ikq[pulse] = [ 0 1m $qkick 20p 20p 40p 1 ]
  save v(ip) v(in)
  foreach core i q
    foreach node vn vb gpl gnl gp1 gn1 vgp vgn
      save v(xqvco.xcore{$core}.{$node})
    end
  end
  tran 5p 2.9n 0 4.348p
  let vi = v(ip) - v(in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 td=1.8n
  meas tran tb when vi=0 rise=3 td=1.8n
  if tb <= ta
    echo "tank_voltages: ERROR, no oscillation in the start-up probe of band $band"
    quit 1
  end
  foreach core i q
    foreach node vn vb gpl gnl gp1 gn1 vgp vgn
      meas tran started avg v(xqvco.xcore{$core}.{$node}) from=$&ta to=$&tb
      let step = started - v(xqvco.xcore{$core}.{$node})[0]
      let value = v(xqvco.xcore{$core}.{$node})[0] - step
      alterparam preset_{$core}_{$node} = $&value
    end
  end
  destroy all

  * run from the presets
  echo "tank_voltages: band $band, transient to 6.5 ns"
  reset
  if $band = 15
    foreach bit 0 1 2 3
      alter vnb{$bit} dc = 0
    end
  end
  alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
  alter @ikq[pulse] = [ 0 1m $qkick 20p 20p 40p 1 ]
  save all
  tran 5p 6.5n 0 4.348p

  * read over the settled cycles from 4 ns
  let window = time ge 4n
  let vi = v(ip) - v(in)
  meas tran tfirst when vi=0 rise=1 td=4n
  meas tran tlast when vi=0 rise=7 td=4n
  if tlast <= tfirst
    echo "tank_voltages: ERROR, no oscillation in band $band"
    quit 1
  end
  let freq_ghz = 6e-9/(tlast - tfirst)
  echo "band{$band}_freq_ghz = $&freq_ghz"

  * fail the run unless the amplitude and each bias filter have settled
  * No DC current flows into vn or vb, so once settled they sit at the divider taps behind the 100k.
  meas tran ampcheck max vi from=3n to=4n
  meas tran ampread max vi from=$&tfirst to=$&tlast
  let growth = abs(ampread/ampcheck - 1)
  if growth > 0.02
    echo "tank_voltages: ERROR, amplitude moved by a fraction $&growth from 3 ns to the read in band $band"
    quit 1
  end
  foreach core i q
    foreach node n b
      let across = v(xqvco.xcore{$core}.v{$node}) - v(xqvco.xcore{$core}.v{$node}r)
      meas tran settled avg across from=$&tfirst to=$&tlast
      let offset = abs(settled)
      if offset > 2m
        echo "tank_voltages: ERROR, v$node of core $core is $&offset V off its divider tap in band $band"
        quit 1
      end
    end
  end

  * take the largest magnitude of each terminal pair
  let rows = $#devices/5
  let row = 0
  while row < rows
    let column = 5*row + 1
    set name = $devices[$&column]
    * Node 0 has no vector, so it is replaced by a zero one.
    foreach terminal drain gate source bulk
      let column = column + 1
      set net = $devices[$&column]
      strcmp grounded $net 0
      if $grounded = 0
        let $terminal = 0*time
      else
        let $terminal = v($net)
      end
    end
    let vgs = vecmax(abs(gate - source)*window)
    let vgd = vecmax(abs(gate - drain)*window)
    let vds = vecmax(abs(drain - source)*window)
    let vgb = vecmax(abs(gate - bulk)*window)
    let vdb = vecmax(abs(drain - bulk)*window)
    echo "band{$band}_{$name}_vgs_max = $&vgs"
    echo "band{$band}_{$name}_vgd_max = $&vgd"
    echo "band{$band}_{$name}_vds_max = $&vds"
    echo "band{$band}_{$name}_vgb_max = $&vgb"
    echo "band{$band}_{$name}_vdb_max = $&vdb"
    let largest = $worst
    if vgs > largest
      let largest = vgs
      set worst_at = band{$band}_{$name}_vgs
    end
    if vgd > largest
      let largest = vgd
      set worst_at = band{$band}_{$name}_vgd
    end
    if vds > largest
      let largest = vds
      set worst_at = band{$band}_{$name}_vds
    end
    set worst = $&largest
    let row = row + 1
  end
  destroy all
end
echo "tank_voltages: largest at $worst_at"
echo "device_voltage_v = $worst"
.endc
.end
