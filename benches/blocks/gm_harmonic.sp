DECAL gm third harmonic at the |Gamma| 0.7 tap swing
.option num_threads=1

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* tap at 31 mV from a few ohms
Vtap tap 0 dc 0 sin(0 31m 2.4e9)
Rtap tap xt 4

* each half into an RF short, as the mixer and IF capacitors present it
Xgm xt outi outq en vdd 0 gm
Vsi outi li 0
Ci li ri 5p
Rli ri 0 50
Vsq outq lq 0
Cq lq rq 5p
Rlq rq 0 50

.control
set wr_singlescale
save i(vsi) i(vsq)
tran 1p 60n
linearize
let start = 60n - 10*416.667e-12
let window = time ge start
let count = mean(window)
let phase = 2*pi*2.4e9*time
let c1 = 2*mean(window*i(vsi)*cos(phase))/count
let s1 = 2*mean(window*i(vsi)*sin(phase))/count
let c3 = 2*mean(window*i(vsi)*cos(3*phase))/count
let s3 = 2*mean(window*i(vsi)*sin(3*phase))/count
let h3_pct = 100*sqrt(c3^2 + s3^2)/sqrt(c1^2 + s1^2)
let gm_ms = 1000*sqrt(c1^2 + s1^2)/31m
echo "hd3_pct = $&h3_pct"
echo "gm_ms = $&gm_ms"
.endc
.end
