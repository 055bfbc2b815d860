DECAL phase detector offset at 90 degrees with clean LO
* trapezoidal: gear at 10 ps reads the pd output up to 0.15 degree off (design notes, Bench cost)
.option method=trap
.param period=416.667p
.param tstep=100n

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* I at zero phase, Q 90 degrees behind, then 95 degrees from tstep
Vi loi 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Vib loib 0 pulse({vdd} 0 0 50p 50p {period/2-50p} {period})
Vq90 q90 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Vq95 q95 0 pulse(0 {vdd} {period*95/360} 50p 50p {period/2-50p} {period})
Bq loq 0 v = time < tstep ? v(q90) : v(q95)
Bqb loqb 0 v = {vdd} - v(loq)

Xpd loi loib loq loqb en vx vxn vdd 0 pd

.control
set num_threads=1
save vx vxn
tran 10p 160n 0 10p

* 48 LO periods (20 ns) at the end of each phase
let diff = v(vxn) - v(vx)
meas tran d90 avg diff from=80n to=100n
meas tran d95 avg diff from=140n to=160n
let slope = (d95 - d90)/5
let offset_deg = abs(d90/slope)
let offset_mv = 1000*abs(d90)
let slope_mv_deg = 1000*abs(slope)
echo "offset_deg = $&offset_deg"
echo "offset_mv = $&offset_mv"
echo "slope_mv_deg = $&slope_mv_deg"
shell python3 -m decal.cputime probe ngspice_cpu.txt
.endc
.end
