DECAL receive path start-up from either rail
.option num_threads=1
.include $ROOT/benches/lib/hybrid.spice

* supplies and enable
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 10u 20u)
Vamp amp 0 0

* bridge with the PA idle
Xpa sp sn amp pa
Xh xa xt xo sp sn hybrid
Ropt xo 0 8
Rant xa 0 50

* receive path
Xgm xt rfi rfq en vdd 0 gm
Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vdd 0 mixer
Xtip ifip vip en vdd 0 tia
Xtin ifin vin en vdd 0 tia
Xtqp ifqp vqp en vdd 0 tia
Xtqn ifqn vqn en vdd 0 tia
Cload_vip vip 0 0.5p
Cload_vin vin 0 0.5p
Cload_vqp vqp 0 0.5p
Cload_vqn vqn 0 0.5p

* LO held low, as the DTC leaves it while the clock is gated
Rloi loi 0 50
Rloib loib 0 50
Rloq loq 0 50
Rloqb loqb 0 50

* every self-biased node starts at one rail, vss first and then vdd
.param start=0
.ic v(xgm.gi)={start*vdd} v(xgm.gq)={start*vdd} v(rfi)={start*vdd} v(rfq)={start*vdd}
.ic v(ifip)={start*vdd} v(ifin)={start*vdd} v(ifqp)={start*vdd} v(ifqn)={start*vdd}
.ic v(vip)={start*vdd} v(vin)={start*vdd} v(vqp)={start*vdd} v(vqn)={start*vdd}
.ic v(xmix.vb)={start*vdd} v(xmix.vt)={start*vdd} v(xmix.si)={start*vdd} v(xmix.sq)={start*vdd}
.ic v(xmix.gi)={start*vdd} v(xmix.gib)={start*vdd} v(xmix.gq)={start*vdd} v(xmix.gqb)={start*vdd}

.control
set wr_singlescale
let worst = 0
let tenable = 5n
let apart = 0
set nodes = ( xgm.gi xgm.gq rfi rfq ifip ifin ifqp ifqn vip vin vqp vqn xmix.vb xmix.gi xmix.gqb )

* the enabled operating point, which both rails must reach
op
set opplot = $curplot

foreach rail 0 1
  alterparam start = $rail
  reset
  save v(vdd) v(xgm.gi) v(xgm.gq) v(rfi) v(rfq) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vip) v(vin) v(vqp) v(vqn) v(xmix.vb) v(xmix.gi) v(xmix.gqb)
  tran 0.2n 1.5u uic
  let band = 0.01*v(vdd)[0]
  let index = vector(length(time))
  foreach node $nodes
    let wave = v($node)
    let final = wave[length(wave)-1]
    let outside = abs(wave - final) gt band
    let last = vecmax(outside*index)
    let settle = time[last] - tenable
    if settle > worst
      let worst = settle
    end
    let off = abs(final - {$opplot}.v($node))
    if off > apart
      let apart = off
    end
  end
  let worst_ns = worst*1e9
  echo "rail $rail: worst so far $&worst_ns ns"
end

* A node that ends away from the operating point from either rail (an open bias resistor, a
* latch-up) has not started up, whatever its settling time.
let apart_mv = apart*1e3
echo "apart_from_op_mv = $&apart_mv"
if apart > band
  echo "error: a node ends $&apart_mv mV from the operating point"
else
  let settle_ns = worst*1e9
  echo "settle_ns = $&settle_ns"
end
rusage all
shell python3 -m decal.cputime probe ngspice_cpu.txt
.endc
.end
