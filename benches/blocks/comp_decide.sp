DECAL comparator decision time, sign at 1 mV, static current and power-down
.option num_threads=1

* supplies, the strobe driver on its own supply
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 pwl(0 {vdd} 380n {vdd} 380.1n 0)
Vcm cm 0 {vdd/2}

* -1, +1, -1, +1 mV, each changed with the code as the strobe falls
Vp pa cm pwl(0 -0.5m 93.75n -0.5m 93.85n 0.5m 187.5n 0.5m 187.6n -0.5m 281.25n -0.5m 281.35n 0.5m)
Vn na cm pwl(0 0.5m 93.75n 0.5m 93.85n -0.5m 187.5n -0.5m 187.6n 0.5m 281.25n 0.5m 281.35n -0.5m)

* the pd's last RC section as the source
XRp pa inp 0 rppd w=0.5u l=108u b=0
XCp inp 0 cap_cmim w=4u l=4u
XRn na inn 0 rppd w=0.5u l=108u b=0
XCn inn 0 cap_cmim w=4u l=4u

* the search schedule, a bit every three clocks of 31.25 ns with the strobe in its last half
* clock, through a kit buffer
Vst st0 0 pulse(0 {vdd} 78.125n 50p 50p 15.575n 93.75n)
Xst strobe st0 vdrv 0 sg13g2_buf_1

Xcomp inp inn strobe en dec vdd 0 comp
Cload dec 0 5f

.control
save v(vdd) v(strobe) v(dec) i(vdd)
tran 10p 420n 0 20p
let vh = v(vdd)[0]/2

* sign, read just before the clock edge that samples DEC
meas tran d1 find v(dec) at=93.25n
meas tran d2 find v(dec) at=187n
meas tran d3 find v(dec) at=280.75n
meas tran d4 find v(dec) at=374.5n
let sign_errors = (d1 gt vh) + (d2 lt vh) + (d3 gt vh) + (d4 lt vh)

* decision time from the strobe's mid-rail to DEC's, on the three decisions that toggle
meas tran s2 when v(strobe)=$&vh rise=1 td=150n
meas tran e2 when v(dec)=$&vh cross=1 td=150n
meas tran s3 when v(strobe)=$&vh rise=1 td=240n
meas tran e3 when v(dec)=$&vh cross=1 td=240n
meas tran s4 when v(strobe)=$&vh rise=1 td=330n
meas tran e4 when v(dec)=$&vh cross=1 td=330n
let t2 = e2 - s2
let t3 = e3 - s3
let t4 = e4 - s4
let tmax = (t2 + t3 + abs(t2 - t3))/2
let decide_ns = 1e9*(tmax + t4 + abs(tmax - t4))/2

* supply current between strobes (the last 8 ns before a strobe) and with en low
meas tran ilow avg i(vdd) from=350n to=358n
meas tran ioff avg i(vdd) from=390n to=420n
let static_na = -1e9*ilow
let off_na = -1e9*ioff

echo "sign_errors = $&sign_errors"
echo "decide_ns = $&decide_ns"
echo "static_na = $&static_na"
echo "off_na = $&off_na"
.endc
.end
