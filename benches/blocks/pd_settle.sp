DECAL phase detector residue at STROBE after the search's largest code steps, ripple, offset, LO load and power-down
.option num_threads=1

.param period=416.667p
.param ton=20n
.param t72=170n
.param t99=290n
.param t90=330n
.param t95=440n
.param toff=510n

* supplies, the LO drivers on their own supply
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0)

* I at zero phase, running while en is high, as the DTC gates its clock
Vci ci0 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Bci ci 0 v = time < ton || time >= toff ? 0 : v(ci0)
Bcib cib 0 v = {vdd} - v(ci)

* Q as the search's trial codes move it at ss_hot, with the MSB trial at 145 degrees: enabled
* there (the MSB trial), 72.5 degrees down (bit 6, the largest step of a three-clock bit), 9.06
* degrees down onto 90 (bit 3, the largest step of a two-clock bit), then 95 degrees for the slope
Vq145 q145 0 pulse(0 {vdd} {period*145/360} 50p 50p {period/2-50p} {period})
Vq72 q72 0 pulse(0 {vdd} {period*72.5/360} 50p 50p {period/2-50p} {period})
Vq99 q99 0 pulse(0 {vdd} {period*99.06/360} 50p 50p {period/2-50p} {period})
Vq90 q90 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Vq95 q95 0 pulse(0 {vdd} {period*95/360} 50p 50p {period/2-50p} {period})
Bcq cq 0 v = time < ton || time >= toff ? 0 : (time < t72 ? v(q145) : (time < t99 ? v(q72) : (time < t90 ? v(q99) : (time < t95 ? v(q90) : v(q95)))))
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

* the comparator in reset as the pd's load, on its own supply so that it stays out of i(vdd)
Vcmp vcmp 0 {vdd}
Vst strobe 0 0
Xcomp vxn vx strobe en dec vcmp 0 comp

.control
save v(vdd) v(vx) v(vxn) v(loi) v(loq) i(vsi) i(vsib) i(vsq) i(vsqb) i(vdd)
tran 5p 545n 0 5p
linearize v(vdd) v(vx) v(vxn) v(loi) v(loq) i(vsi) i(vsib) i(vsq) i(vsqb) i(vdd)
let vh = v(vdd)[0]
let tper = 416.667e-12
let diff = v(vxn) - v(vx)
let phase = 2*pi*2.4e9*time

* 72 periods (30 ns) settled at 145, 72.5, 90 and 95 degrees
let w145 = (time ge 140n)*(time lt 140n + 72*tper)
let w72 = (time ge 260n)*(time lt 260n + 72*tper)
let w90 = (time ge 410n)*(time lt 410n + 72*tper)
let w95 = (time ge 480n)*(time lt 480n + 72*tper)
let n145 = mean(w145)
let n90 = mean(w90)
let n95 = mean(w95)
let d145 = mean(w145*diff)/n145
let d72 = mean(w72*diff)/mean(w72)
let d90 = mean(w90*diff)/n90

* true phase at the pd pins from the LO fundamentals
let zi90 = mean(w90*v(loi)*cos(phase)) - j(mean(w90*v(loi)*sin(phase)))
let zq90 = mean(w90*v(loq)*cos(phase)) - j(mean(w90*v(loq)*sin(phase)))
let zi95 = mean(w95*v(loi)*cos(phase)) - j(mean(w95*v(loi)*sin(phase)))
let zq95 = mean(w95*v(loq)*cos(phase)) - j(mean(w95*v(loq)*sin(phase)))
let lag90 = ph(zi90/zq90)*180/pi
let lag95 = ph(zi95/zq95)*180/pi
let d95 = mean(w95*diff)/n95
let slope = (d95 - d90)/(lag95 - lag90)
let crossing = lag90 - d90/slope
let offset_deg = abs(crossing - 90)
let slope_mv_deg = -1000*slope
let cm_v = (mean(w90*v(vx)) + mean(w90*v(vxn)))/(2*n90)

* ripple, peak to peak over the settled window at 90 degrees
let dmax = vecmax(w90*diff + (1 - w90)*(-10))
let dmin = vecmin(w90*diff + (1 - w90)*10)
let ripple_deg = (dmax - dmin)/abs(slope)

* residue at STROBE over the LO period before it: 3.5 clocks after the enable for the MSB,
* 2.5 clocks after bit 6's step, 1.5 clocks after bit 3's
let strobe_msb = 20n + 109.375n
let wmsb = (time ge strobe_msb - tper)*(time lt strobe_msb)
let residue_msb_deg = abs(mean(wmsb*diff)/mean(wmsb) - d145)/abs(slope)
let strobe_long = 170n + 78.125n
let wlong = (time ge strobe_long - tper)*(time lt strobe_long)
let residue_long_deg = abs(mean(wlong*diff)/mean(wlong) - d72)/abs(slope)
let strobe_short = 330n + 46.875n
let wshort = (time ge strobe_short - tper)*(time lt strobe_short)
let residue_short_deg = abs(mean(wshort*diff)/mean(wshort) - d90)/abs(slope)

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
meas tran ioff avg i(vdd) from=525n to=545n
let on_ua = 1e6*ion
let off_na = -1e9*ioff

echo "residue_msb_deg = $&residue_msb_deg"
echo "residue_long_deg = $&residue_long_deg"
echo "residue_short_deg = $&residue_short_deg"
echo "ripple_deg = $&ripple_deg"
echo "offset_deg = $&offset_deg"
echo "slope_mv_deg = $&slope_mv_deg"
echo "cm_v = $&cm_v"
echo "lo_load_ff = $&lo_load_ff"
echo "load_spread_pct = $&load_spread_pct"
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
.endc
.end
