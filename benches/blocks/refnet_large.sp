DECAL refnet large-signal admittance at XA and switch gate-source peaks
.option num_threads=1
.include $ROOT/benches/lib/hybrid.spice

* state: en, cal (CAL 1 1, antenna 1 0, off 0 0); drive 0.977 V is 0 dBm
.param enable=1 calibrate=1 drive=0.977
Vdd vdd 0 {vdd}
Ven en 0 {enable*vdd}
Vcal cal 0 {calibrate*vdd}
Vamp amp 0 {drive}

* bridge, antenna at Gamma +0.7 for the largest XA swing
Xpa sp sn amp pa
Xh xa xt xo sp sn hybrid
Vsense xa xr 0
Xref xr xo ant cal en vdd 0 refnet
Rant ant 0 283.3
Ctap xt 0 1p
Iac 0 xa dc 0 ac 1

.control
set wr_singlescale
save v(xr) i(vsense) v(ant) v(xref.ga) v(xref.gc) v(xref.gs1) v(xref.gs2) v(xref.sm) v(xref.rc0)
ac lin 1 2.4e9 2.4e9
let y_ac = i(vsense)/v(xr)
let g_ac = real(y_ac)
let b_ac = imag(y_ac)
set gac = $&g_ac
set bac = $&b_ac
alter iac acmag=0
tran 1p 40n
linearize
let start = 40n - 10*416.667e-12
let window = time ge start
let count = mean(window)
let phase = 2*pi*2.4e9*time
let vc = 2*mean(window*v(xr)*cos(phase))/count
let vs = 2*mean(window*v(xr)*sin(phase))/count
let ic = 2*mean(window*i(vsense)*cos(phase))/count
let is = 2*mean(window*i(vsense)*sin(phase))/count
* phasors as c - j s
let g_tr = (ic*vc + is*vs)/(vc^2 + vs^2)
let b_tr = (ic*vs - is*vc)/(vc^2 + vs^2)
let y_error_pct = 100*sqrt((g_tr - $gac)^2 + (b_tr - $bac)^2)/sqrt($gac^2 + $bac^2)
let xa_peak = vecmax(window*abs(v(xr)))
let low_ant = v(xr)*(v(xr) lt v(ant)) + v(ant)*(v(xr) ge v(ant))
let low_cal = v(xr)*(v(xr) lt v(xref.rc0)) + v(xref.rc0)*(v(xr) ge v(xref.rc0))
let low_s1 = v(ant)*(v(ant) lt v(xref.sm)) + v(xref.sm)*(v(ant) ge v(xref.sm))
let low_s2 = v(xref.sm)*(v(xref.sm) lt 0) 
let vgs_ant = vecmax(window*(v(xref.ga) - low_ant))
let vgs_cal = vecmax(window*(v(xref.gc) - low_cal))
let vgs_s1 = vecmax(window*(v(xref.gs1) - low_s1))
let vgs_s2 = vecmax(window*(v(xref.gs2) - low_s2))
let vgs_a = (vgs_ant + vgs_cal + abs(vgs_ant - vgs_cal))/2
let vgs_b = (vgs_s1 + vgs_s2 + abs(vgs_s1 - vgs_s2))/2
let vgs_peak = (vgs_a + vgs_b + abs(vgs_a - vgs_b))/2
echo "y_error_pct = $&y_error_pct"
echo "xa_peak = $&xa_peak"
echo "vgs_ant = $&vgs_ant"
echo "vgs_cal = $&vgs_cal"
echo "vgs_shunt_upper = $&vgs_s1"
echo "vgs_shunt_lower = $&vgs_s2"
echo "vgs_peak = $&vgs_peak"
.endc
.end
