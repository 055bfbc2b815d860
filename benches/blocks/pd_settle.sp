DECAL phase detector offset, ripple, settling, LO load and power-down
.option num_threads=1

.param period=416.667p
.param tjump=20n
.param tstep=160n
.param toff=220n

* supplies, the LO drivers on their own supply
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)

* I at zero phase, stopped with en low as the DTC gates its clock
Vci ci0 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Bci ci 0 v = time < toff ? v(ci0) : 0
Bcib cib 0 v = {vdd} - v(ci)

* Q in phase with I, then 90 degrees behind from tjump, then 95 degrees from tstep
Vq0 q0 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Vq90 q90 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Vq95 q95 0 pulse(0 {vdd} {period*95/360} 50p 50p {period/2-50p} {period})
Bcq cq 0 v = time < tjump ? v(q0) : (time < tstep ? v(q90) : (time < toff ? v(q95) : 0))
Bcqb cqb 0 v = {vdd} - v(cq)

* kit buffers, mixer input and wire on each line
Xbi bi ci vdrv 0 sg13g2_buf_8
Xbib bib cib vdrv 0 sg13g2_buf_8
Xbq bq cq vdrv 0 sg13g2_buf_8
Xbqb bqb cqb vdrv 0 sg13g2_buf_8
Cmi bi 0 50f
Cmib bib 0 50f
Cmq bq 0 50f
Cmqb bqb 0 50f

* current sense into the pd on each line
Vsi bi loi 0
Vsib bib loib 0
Vsq bq loq 0
Vsqb bqb loqb 0

Xpd loi loib loq loqb en vx vxn vdd 0 pd

* the comparator's input pair as the pd's load
Cin vx 0 5f
Cinn vxn 0 5f

.control
save v(vdd) v(vx) v(vxn) v(loi) v(loq) i(vsi) i(vsib) i(vsq) i(vsqb) i(vdd)
tran 5p 255n
linearize v(vdd) v(vx) v(vxn) v(loi) v(loq) i(vsi) i(vsib) i(vsq) i(vsqb) i(vdd)
let vh = v(vdd)[0]
let tper = 416.667e-12
let diff = v(vxn) - v(vx)
let phase = 2*pi*2.4e9*time

* 72 periods (30 ns) settled at 90 and at 95 degrees
let w90 = (time ge 130n)*(time lt 130n + 72*tper)
let w95 = (time ge 190n)*(time lt 190n + 72*tper)
let n90 = mean(w90)
let n95 = mean(w95)
let d90 = mean(w90*diff)/n90
let d95 = mean(w95*diff)/n95
let slope = (d95 - d90)/5
let crossing = 90 - d90/slope

* true phase at the pd pins from the LO fundamentals
let zi = mean(w90*v(loi)*cos(phase)) - j(mean(w90*v(loi)*sin(phase)))
let zq = mean(w90*v(loq)*cos(phase)) - j(mean(w90*v(loq)*sin(phase)))
let lag = ph(zi/zq)*180/pi
let offset_deg = abs(crossing - lag)
let slope_mv_deg = -1000*slope
let cm_v = (mean(w90*v(vx)) + mean(w90*v(vxn)))/(2*n90)

* ripple, peak to peak over the settled window at 90 degrees
let dmax = vecmax(w90*diff + (1 - w90)*(-10))
let dmin = vecmin(w90*diff + (1 - w90)*10)
let ripple_deg = (dmax - dmin)/abs(slope)

* settling, one period ending 94 ns after the jump against the settled value
let wset = (time ge 114n - tper)*(time lt 114n)
let dset = mean(wset*diff)/mean(wset)
let settle_deg = abs(dset - d90)/abs(slope)

* load on each LO line from the charge per period
let cload_i = mean(w90*abs(i(vsi)))/n90*tper/(2*vh)
let cload_ib = mean(w90*abs(i(vsib)))/n90*tper/(2*vh)
let cload_q = mean(w90*abs(i(vsq)))/n90*tper/(2*vh)
let cload_qb = mean(w90*abs(i(vsqb)))/n90*tper/(2*vh)
let hi_i = (cload_i + cload_ib + abs(cload_i - cload_ib))/2
let hi_q = (cload_q + cload_qb + abs(cload_q - cload_qb))/2
let lo_i = (cload_i + cload_ib - abs(cload_i - cload_ib))/2
let lo_q = (cload_q + cload_qb - abs(cload_q - cload_qb))/2
let lo_load_ff = 1e15*(hi_i + hi_q + abs(hi_i - hi_q))/2
let lo_load_min_ff = 1e15*(lo_i + lo_q - abs(lo_i - lo_q))/2
let load_spread_pct = 100*(lo_load_ff - lo_load_min_ff)/lo_load_ff

* supply current on and off
let ion = -mean(w90*i(vdd))/n90
meas tran ioff avg i(vdd) from=235n to=255n
let on_ua = 1e6*ion
let off_na = -1e9*ioff

echo "offset_deg = $&offset_deg"
echo "slope_mv_deg = $&slope_mv_deg"
echo "cm_v = $&cm_v"
echo "ripple_deg = $&ripple_deg"
echo "settle_deg = $&settle_deg"
echo "lo_load_ff = $&lo_load_ff"
echo "load_spread_pct = $&load_spread_pct"
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
.endc
.end
