* ostiq quadrature error, band ends at differential crossings after the biases settle
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_loads.inc
.include benches/qvco_preset.inc
* KLU in place of Sparse takes about a quarter off each run. A truncation tolerance of 25 in place
* of 7 takes off another quarter. It lowers the tank frequency by about 1.4 MHz, but not the lag.
.option method=trap klu trtol=25

.control
set num_threads=1
let cycles = 8
let runs = 0

* take the start-up step over two cycles from 1.8 ns
* Taken from 1.3 ns, it left vn 2.3 mV off its tap at the read, against 0.6 mV from 1.8 ns (slow,
* band 0).
let tprobe = 1.8n

* read from 4 ns and check the lag over the 2 ns before
* With presets from a probe at 1.3 ns the lag read at 4 ns was within 0.007 deg of the reads from 8
* to 12 ns (typical, sample 1, band 0). Without presets vn sat 30 mV high at 10 ns and the lag read
* 0.03 deg off.
let tread = 4n
let tcheck = 2n

* forward kicks for band 0 and band 15, a quarter period apart
* Reversed starts are run at every corner by the vco bench.
let qkick = vector(2)
let qkick[0] = 0.3676n
let qkick[1] = 0.3575n

while runs < 2
  let tq = qkick[runs]

  * solve the operating point of the band
  * The second band takes the step that the first band's probe showed.
  echo "quadrature: run $&runs, operating point"
  reset
  if runs = 1
    foreach bit 0 1 2 3
      alter vnb{$bit} dc = 0
    end
  end
  op
  let index = 0
  foreach core i q
    foreach node vn vb gpl gnl gp1 gn1 vgp vgn
      let index = index + 1
      let value = v(xqvco.xcore{$core}.{$node})
      if runs = 1
        let value = value - $steps[$&index]
      end
      alterparam preset_{$core}_{$node} = $&value
    end
  end
  destroy all

  * start band 0 from the operating point and take the step of each bias node
  if runs = 0
    echo "quadrature: run $&runs, start-up probe"
    reset
    alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
    alter @ikq[pulse] = [ 0 1m $&tq 20p 20p 40p 1 ]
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
    meas tran ta when vi=0 rise=1 td=$&tprobe
    meas tran tb when vi=0 rise=3 td=$&tprobe
    if tb <= ta
      echo "quadrature: ERROR, no oscillation in the start-up probe"
      quit 1
    end
    set steps = ( )
    foreach core i q
      foreach node vn vb gpl gnl gp1 gn1 vgp vgn
        meas tran started avg v(xqvco.xcore{$core}.{$node}) from=$&ta to=$&tb
        let step = started - v(xqvco.xcore{$core}.{$node})[0]
        set steps = ( $steps $&step )
        let value = v(xqvco.xcore{$core}.{$node})[0] - step
        alterparam preset_{$core}_{$node} = $&value
      end
    end
    destroy all
  end

  * run from the presets
  echo "quadrature: run $&runs, kicks at 0.3 ns and $&tq s"
  reset
  if runs = 1
    foreach bit 0 1 2 3
      alter vnb{$bit} dc = 0
    end
  end
  alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
  alter @ikq[pulse] = [ 0 1m $&tq 20p 20p 40p 1 ]
  save v(ip) v(in) v(qp) v(qn)
  foreach core i q
    save v(xqvco.xcore{$core}.vn) v(xqvco.xcore{$core}.vnr) v(xqvco.xcore{$core}.vb) v(xqvco.xcore{$core}.vbr)
  end
  tran 5p 6.5n 0 4.348p

  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vi=0 rise=1 td=$&tread
  meas tran tlast when vi=0 rise=$&cycles td=$&tread
  if tfirst < 0
    echo "quadrature: ERROR, no oscillation after $&tread s in run $&runs"
    quit 1
  end
  if tlast <= tfirst
    echo "quadrature: ERROR, fewer than $&cycles cycles after $&tread s in run $&runs"
    quit 1
  end

  * fail the run unless each bias filter has settled
  * No DC current flows into vn or vb, so once settled they sit at the divider taps behind the 100k.
  foreach core i q
    foreach node n b
      let across = v(xqvco.xcore{$core}.v{$node}) - v(xqvco.xcore{$core}.v{$node}r)
      meas tran settled avg across from=$&tfirst to=$&tlast
      let offset = abs(settled)
      if offset > 2m
        echo "quadrature: ERROR, v$node of core $core is $&offset V off its divider tap in run $&runs"
        quit 1
      end
    end
  end

  * fraction of a cycle by which vq rises after vi, from the check window to the end of the read
  * The error is the worse of the two halves, so that a lag still drifting in either counts.
  let tcheckstart = tread - tcheck
  let half = 0
  while half < 2
    if half = 0
      let from = tcheckstart
    else
      let from = tread
    end
    let shift = 0
    let k = 1
    while k < cycles
      let next = k + 1
      let ta = -1
      let tb = -1
      let tc = -1
      meas tran ta when vi=0 rise=$&k td=$&from
      meas tran tb when vi=0 rise=$&next td=$&from
      if tb <= ta
        echo "quadrature: ERROR, vi edge $&next missing in run $&runs"
        quit 1
      end
      meas tran tc when vq=0 rise=1 td=$&ta
      if tc < ta
        echo "quadrature: ERROR, vq edge after vi edge $&k missing in run $&runs"
        quit 1
      end
      let part = (tc - ta) / (tb - ta)
      if part >= 1
        let part = part - 1
      end
      if k = 1
        let first = part
      end
      let offset = part - first
      if offset > 0.5
        let offset = offset - 1
      end
      if offset < -0.5
        let offset = offset + 1
      end
      let shift = shift + offset
      let k = k + 1
    end

    * lag in (-180, 180], so a reversed rotation reads about -90
    let lag = 360 * (first + shift / (cycles - 1))
    if lag > 180
      let lag = lag - 360
    end
    if lag <= -180
      let lag = lag + 360
    end
    if half = 0
      let lagcheck = lag
    end
    let half = half + 1
  end

  let drift = abs(lag - lagcheck)
  echo "quadrature: run $&runs, lag $&lagcheck deg from $&tcheckstart s and $&lag deg from $&tread s"
  echo "quadrature: run $&runs, lag moved $&drift deg between the check and the read"
  let error_deg = abs(lag - 90)
  let error_check = abs(lagcheck - 90)
  if error_check > error_deg
    let error_deg = error_check
  end
  echo "lag_deg = $&lag"
  echo "error_deg = $&error_deg"
  destroy all
  let runs = runs + 1
end
.endc
.end
