Search logic in d_cosim settling on a threshold code
.include $ROOT/benches/lib/search_cosim.spice
.option num_threads=1

.param threshold=77

Vdd vdd 0 {vdd}
Vclk clk_sys 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
Vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
Ven en 0 pwl(0 0 203n 0 203.1n {vdd})

Xsearch clk_sys rst_n en dec code0 code1 code2 code3 code4 code5 code6 code7
+ strobe en_dtc en_pd en_comp en_rx done vdd 0 search

* comparator stand-in: DEC = 1 while the code is below the threshold
Bcode value 0 v = u(v(code0) - {vdd/2}) + 2 * u(v(code1) - {vdd/2}) + 4 * u(v(code2) - {vdd/2})
+ + 8 * u(v(code3) - {vdd/2}) + 16 * u(v(code4) - {vdd/2}) + 32 * u(v(code5) - {vdd/2})
+ + 64 * u(v(code6) - {vdd/2}) + 128 * u(v(code7) - {vdd/2})
Bdec dec_ideal 0 v = {vdd} * u({threshold} - 0.5 - v(value))
Rdec dec_ideal dec 1k
Cdec dec 0 20f

.tran 100p 1.8u
.save v(vdd) v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
run
let vh = v(vdd)[0] / 2
let last = length(time) - 1

* settled code from the buffered outputs
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let code = code + weight * (v(code$bit)[last] gt vh)
  let weight = weight * 2
end

* DONE after EN, to the time step, as the earliest sample with each one high
let enable_at = vecmin(time * (v(en) gt vh) + time[last] * (v(en) le vh))
let done_at = vecmin(time * (v(done) gt vh) + time[last] * (v(done) le vh))
let done_us = (done_at - enable_at) * 1e6

echo code = $&code
if done_at < time[last]
  echo done_us = $&done_us
else
  echo Error: DONE never rose
end
.endc
.end
