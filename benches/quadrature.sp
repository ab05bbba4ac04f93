* ostiq quadrature error, band ends at differential crossings after the biases settle
.include circuits/qvco.spice
.include benches/qvco_harness.inc
.include benches/prescaler_loads.inc
* KLU in place of Sparse takes about a quarter off each run. A truncation tolerance of 25 in place
* of 7 takes off another quarter. It lowers the tank frequency by about 1.4 MHz, but not the lag.
.option method=trap klu trtol=25

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
let cycles = 8
let runs = 0
let tread = 10n

* forward kicks for band 0 and band 15, a quarter period apart
* Reversed starts are run at every corner by the vco bench.
let qkick = vector(2)
let qkick[0] = 0.3676n
let qkick[1] = 0.3575n

while runs < 2
  * switch to band 15 for the second run
  if runs = 1
    alter vnb0 dc = 0
    alter vnb1 dc = 0
    alter vnb2 dc = 0
    alter vnb3 dc = 0
  end
  let tq = qkick[runs]
  alter @iki[pulse] = [ 0 1m 0.3n 20p 20p 40p 1 ]
  alter @ikq[pulse] = [ 0 1m $&tq 20p 20p 40p 1 ]
  echo "quadrature: run $&runs, kicks at 0.3 ns and $&tq s"
  tran 5p 12.5n 0 4.348p

  * read from 10 ns on, 4.4 time constants of the coupling-gate bias after the kick
  * The lag read there was within 0.004 deg of the read from 30 ns (typical, samples 1, 2 and 8).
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

  * fraction of a cycle by which vq rises after vi, unwrapped against the first cycle
  let shift = 0
  let k = 1
  while k < cycles
    let next = k + 1
    let ta = -1
    let tb = -1
    let tc = -1
    meas tran ta when vi=0 rise=$&k td=$&tread
    meas tran tb when vi=0 rise=$&next td=$&tread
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
  let error_deg = abs(lag - 90)
  echo "lag_deg = $&lag"
  echo "error_deg = $&error_deg"
  destroy all
  let runs = runs + 1
end
.endc
.end
