DECAL mixer switch conduction and gm-output swing
.option num_threads=1
.include $ROOT/benches/lib/hybrid.spice

* supplies, the LO drivers on their own supply
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}
Vamp amp 0 0.49

* bridge at |Gamma| 0.5 and -6 dBm
Xpa sp sn amp pa
Xh xa xt xo sp sn hybrid
Ropt xo 0 8
Rant xa 0 150

* receive path
Xgm xt rfi rfq en vdd 0 gm
Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vdd 0 mixer
Xtip ifip vip en vdd 0 tia
Xtin ifin vin en vdd 0 tia
Xtqp ifqp vqp en vdd 0 tia
Xtqn ifqn vqn en vdd 0 tia

* LO in quadrature through kit buffers, Q a quarter period behind I
.param period=416.667p
Vci ci 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Vcib cib 0 pulse({vdd} 0 0 50p 50p {period/2-50p} {period})
Vcq cq 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Vcqb cqb 0 pulse({vdd} 0 {period/4} 50p 50p {period/2-50p} {period})
Xbi loi ci vdrv 0 sg13g2_buf_4
Xbib loib cib vdrv 0 sg13g2_buf_4
Xbq loq cq vdrv 0 sg13g2_buf_4
Xbqb loqb cqb vdrv 0 sg13g2_buf_4

* phase-detector input and wire on each LO line
Cpi loi 0 15f
Cpib loib 0 15f
Cpq loq 0 15f
Cpqb loqb 0 15f

.control
set wr_singlescale
save v(vdd) v(rfi) v(rfq) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xmix.gi) v(xmix.gib) v(xmix.gq) v(xmix.gqb) v(xmix.vb) v(xmix.vt) v(vip) v(vin) v(vqp) v(vqn) i(vdd)
tran 2p 45n
linearize
let start = 45n - 10*416.667e-12
let window = time ge start
let count = mean(window)
let vth = v(xmix.vb) - v(xmix.vt)
let duty_i = mean(window*((v(xmix.gi) - v(ifip)) gt vth))/count
let duty_ib = mean(window*((v(xmix.gib) - v(ifin)) gt vth))/count
let duty_q = mean(window*((v(xmix.gq) - v(ifqp)) gt vth))/count
let duty_qb = mean(window*((v(xmix.gqb) - v(ifqn)) gt vth))/count
let low_i = (duty_i + duty_ib - abs(duty_i - duty_ib))/2
let low_q = (duty_q + duty_qb - abs(duty_q - duty_qb))/2
let duty_min = (low_i + low_q - abs(low_i - low_q))/2
let high_i = (duty_i + duty_ib + abs(duty_i - duty_ib))/2
let high_q = (duty_q + duty_qb + abs(duty_q - duty_qb))/2
let duty_max = (high_i + high_q + abs(high_i - high_q))/2
let phase = 2*pi*2.4e9*time
let ci = 2*mean(window*v(rfi)*cos(phase))/count
let si = 2*mean(window*v(rfi)*sin(phase))/count
let cq = 2*mean(window*v(rfq)*cos(phase))/count
let sq = 2*mean(window*v(rfq)*sin(phase))/count
let swing_i = sqrt(ci^2 + si^2)
let swing_q = sqrt(cq^2 + sq^2)
let swing_mv = 500*(swing_i + swing_q + abs(swing_i - swing_q))
let peak_i = vecmax(window*(v(xmix.gi) - v(ifip)))
let peak_ib = vecmax(window*(v(xmix.gib) - v(ifin)))
let peak_q = vecmax(window*(v(xmix.gq) - v(ifqp)))
let peak_qb = vecmax(window*(v(xmix.gqb) - v(ifqn)))
let peak_a = (peak_i + peak_ib + abs(peak_i - peak_ib))/2
let peak_b = (peak_q + peak_qb + abs(peak_q - peak_qb))/2
let vgs_peak = (peak_a + peak_b + abs(peak_a - peak_b))/2
let gate_peak = vecmax(window*v(xmix.gi))
let i_mv = 1000*mean(window*(v(vip) - v(vin)))/count
let q_mv = 1000*mean(window*(v(vqp) - v(vqn)))/count
let power_mw = -1000*v(vdd)[0]*mean(window*vdd#branch)/count
echo "duty_min = $&duty_min"
echo "duty_max = $&duty_max"
echo "gm_swing_mv = $&swing_mv"
echo "vgs_peak = $&vgs_peak"
echo "gate_peak = $&gate_peak"
echo "i_mv = $&i_mv"
echo "q_mv = $&q_mv"
echo "rx_power_mw = $&power_mw"
.endc
.end
