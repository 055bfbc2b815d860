DECAL refnet large-signal admittance at XA and switch gate-source peaks
.option num_threads=1
.include $ROOT/benches/lib/hybrid.spice

* supply and a 0 dBm PA
Vdd vdd 0 {vdd}
Vamp amp 0 0.977

* one bridge a state, antenna at Gamma +0.7 for the largest XA swing

* CAL state
Ven_cal en_cal 0 {vdd}
Vcal_cal cal_cal 0 {vdd}
Xpa_cal sp_cal sn_cal amp pa
Xh_cal xa_cal xt_cal xo_cal sp_cal sn_cal hybrid
Vsense_cal xa_cal xr_cal 0
Xref_cal xr_cal xo_cal ant_cal cal_cal en_cal vdd 0 refnet
Rant_cal ant_cal 0 283.3
Ctap_cal xt_cal 0 1p
Iac_cal 0 xa_cal dc 0 ac 1

* antenna state
Ven_ant en_ant 0 {vdd}
Vcal_ant cal_ant 0 0
Xpa_ant sp_ant sn_ant amp pa
Xh_ant xa_ant xt_ant xo_ant sp_ant sn_ant hybrid
Vsense_ant xa_ant xr_ant 0
Xref_ant xr_ant xo_ant ant_ant cal_ant en_ant vdd 0 refnet
Rant_ant ant_ant 0 283.3
Ctap_ant xt_ant 0 1p
Iac_ant 0 xa_ant dc 0 ac 1

* off state
Ven_off en_off 0 0
Vcal_off cal_off 0 0
Xpa_off sp_off sn_off amp pa
Xh_off xa_off xt_off xo_off sp_off sn_off hybrid
Vsense_off xa_off xr_off 0
Xref_off xr_off xo_off ant_off cal_off en_off vdd 0 refnet
Rant_off ant_off 0 283.3
Ctap_off xt_off 0 1p
Iac_off 0 xa_off dc 0 ac 1

.control
set wr_singlescale
save v(xr_cal) i(vsense_cal) v(ant_cal) v(xref_cal.am) v(xref_cal.cm) v(xref_cal.sm) v(xref_cal.rc0) v(xref_cal.ga1) v(xref_cal.ga2) v(xref_cal.gc1) v(xref_cal.gc2) v(xref_cal.gs1) v(xref_cal.gs2)
save v(xr_ant) i(vsense_ant) v(ant_ant) v(xref_ant.am) v(xref_ant.cm) v(xref_ant.sm) v(xref_ant.rc0) v(xref_ant.ga1) v(xref_ant.ga2) v(xref_ant.gc1) v(xref_ant.gc2) v(xref_ant.gs1) v(xref_ant.gs2)
save v(xr_off) i(vsense_off) v(ant_off) v(xref_off.am) v(xref_off.cm) v(xref_off.sm) v(xref_off.rc0) v(xref_off.ga1) v(xref_off.ga2) v(xref_off.gc1) v(xref_off.gc2) v(xref_off.gs1) v(xref_off.gs2)

* small-signal reference
ac lin 1 2.4e9 2.4e9
let y_cal = i(vsense_cal)/v(xr_cal)
let g_cal = real(y_cal)
let b_cal = imag(y_cal)
set g_cal = $&g_cal
set b_cal = $&b_cal
let y_ant = i(vsense_ant)/v(xr_ant)
let g_ant = real(y_ant)
let b_ant = imag(y_ant)
set g_ant = $&g_ant
set b_ant = $&b_ant
let y_off = i(vsense_off)/v(xr_off)
let g_off = real(y_off)
let b_off = imag(y_off)
set g_off = $&g_off
set b_off = $&b_off
alter iac_cal acmag=0
alter iac_ant acmag=0
alter iac_off acmag=0

* last ten periods of a 0 dBm drive
tran 1p 40n
linearize
let start = 40n - 10*416.667e-12
let window = time ge start
* floor drops the samples before the window by 10 V, so that each peak comes from the window
let floor = (window - 1)*10
let count = mean(window)
let phase = 2*pi*2.4e9*time

* CAL state, phasors as c - j s
let vc = 2*mean(window*v(xr_cal)*cos(phase))/count
let vs = 2*mean(window*v(xr_cal)*sin(phase))/count
let ic = 2*mean(window*i(vsense_cal)*cos(phase))/count
let is = 2*mean(window*i(vsense_cal)*sin(phase))/count
let g_tr = (ic*vc + is*vs)/(vc^2 + vs^2)
let b_tr = (ic*vs - is*vc)/(vc^2 + vs^2)
let y_error_cal_pct = 100*sqrt((g_tr - $g_cal)^2 + (b_tr - $b_cal)^2)/sqrt($g_cal^2 + $b_cal^2)
let xa_peak_cal = vecmax(abs(v(xr_cal)) + floor)
let vgs_a1 = vecmax(v(xref_cal.ga1) - (v(xr_cal) + v(xref_cal.am) - abs(v(xr_cal) - v(xref_cal.am)))/2 + floor)
let vgs_a2 = vecmax(v(xref_cal.ga2) - (v(xref_cal.am) + v(ant_cal) - abs(v(xref_cal.am) - v(ant_cal)))/2 + floor)
let vgs_c1 = vecmax(v(xref_cal.gc1) - (v(xr_cal) + v(xref_cal.cm) - abs(v(xr_cal) - v(xref_cal.cm)))/2 + floor)
let vgs_c2 = vecmax(v(xref_cal.gc2) - (v(xref_cal.cm) + v(xref_cal.rc0) - abs(v(xref_cal.cm) - v(xref_cal.rc0)))/2 + floor)
let vgs_s1 = vecmax(v(xref_cal.gs1) - (v(ant_cal) + v(xref_cal.sm) - abs(v(ant_cal) - v(xref_cal.sm)))/2 + floor)
let vgs_s2 = vecmax(v(xref_cal.gs2) - (v(xref_cal.sm) - abs(v(xref_cal.sm)))/2 + floor)
let vgs_ant_cal = (vgs_a1 + vgs_a2 + abs(vgs_a1 - vgs_a2))/2
let vgs_cal_cal = (vgs_c1 + vgs_c2 + abs(vgs_c1 - vgs_c2))/2
let vgs_shunt_cal = (vgs_s1 + vgs_s2 + abs(vgs_s1 - vgs_s2))/2
echo "y_error_cal_pct = $&y_error_cal_pct"
echo "xa_peak_cal = $&xa_peak_cal"
echo "vgs_ant_cal = $&vgs_ant_cal"
echo "vgs_cal_cal = $&vgs_cal_cal"
echo "vgs_shunt_cal = $&vgs_shunt_cal"

* antenna state
let vc = 2*mean(window*v(xr_ant)*cos(phase))/count
let vs = 2*mean(window*v(xr_ant)*sin(phase))/count
let ic = 2*mean(window*i(vsense_ant)*cos(phase))/count
let is = 2*mean(window*i(vsense_ant)*sin(phase))/count
let g_tr = (ic*vc + is*vs)/(vc^2 + vs^2)
let b_tr = (ic*vs - is*vc)/(vc^2 + vs^2)
let y_error_ant_pct = 100*sqrt((g_tr - $g_ant)^2 + (b_tr - $b_ant)^2)/sqrt($g_ant^2 + $b_ant^2)
let xa_peak_ant = vecmax(abs(v(xr_ant)) + floor)
let vgs_a1 = vecmax(v(xref_ant.ga1) - (v(xr_ant) + v(xref_ant.am) - abs(v(xr_ant) - v(xref_ant.am)))/2 + floor)
let vgs_a2 = vecmax(v(xref_ant.ga2) - (v(xref_ant.am) + v(ant_ant) - abs(v(xref_ant.am) - v(ant_ant)))/2 + floor)
let vgs_c1 = vecmax(v(xref_ant.gc1) - (v(xr_ant) + v(xref_ant.cm) - abs(v(xr_ant) - v(xref_ant.cm)))/2 + floor)
let vgs_c2 = vecmax(v(xref_ant.gc2) - (v(xref_ant.cm) + v(xref_ant.rc0) - abs(v(xref_ant.cm) - v(xref_ant.rc0)))/2 + floor)
let vgs_s1 = vecmax(v(xref_ant.gs1) - (v(ant_ant) + v(xref_ant.sm) - abs(v(ant_ant) - v(xref_ant.sm)))/2 + floor)
let vgs_s2 = vecmax(v(xref_ant.gs2) - (v(xref_ant.sm) - abs(v(xref_ant.sm)))/2 + floor)
let vgs_ant_ant = (vgs_a1 + vgs_a2 + abs(vgs_a1 - vgs_a2))/2
let vgs_cal_ant = (vgs_c1 + vgs_c2 + abs(vgs_c1 - vgs_c2))/2
let vgs_shunt_ant = (vgs_s1 + vgs_s2 + abs(vgs_s1 - vgs_s2))/2
echo "y_error_ant_pct = $&y_error_ant_pct"
echo "xa_peak_ant = $&xa_peak_ant"
echo "vgs_ant_ant = $&vgs_ant_ant"
echo "vgs_cal_ant = $&vgs_cal_ant"
echo "vgs_shunt_ant = $&vgs_shunt_ant"

* off state
let vc = 2*mean(window*v(xr_off)*cos(phase))/count
let vs = 2*mean(window*v(xr_off)*sin(phase))/count
let ic = 2*mean(window*i(vsense_off)*cos(phase))/count
let is = 2*mean(window*i(vsense_off)*sin(phase))/count
let g_tr = (ic*vc + is*vs)/(vc^2 + vs^2)
let b_tr = (ic*vs - is*vc)/(vc^2 + vs^2)
let y_error_off_pct = 100*sqrt((g_tr - $g_off)^2 + (b_tr - $b_off)^2)/sqrt($g_off^2 + $b_off^2)
let xa_peak_off = vecmax(abs(v(xr_off)) + floor)
let vgs_a1 = vecmax(v(xref_off.ga1) - (v(xr_off) + v(xref_off.am) - abs(v(xr_off) - v(xref_off.am)))/2 + floor)
let vgs_a2 = vecmax(v(xref_off.ga2) - (v(xref_off.am) + v(ant_off) - abs(v(xref_off.am) - v(ant_off)))/2 + floor)
let vgs_c1 = vecmax(v(xref_off.gc1) - (v(xr_off) + v(xref_off.cm) - abs(v(xr_off) - v(xref_off.cm)))/2 + floor)
let vgs_c2 = vecmax(v(xref_off.gc2) - (v(xref_off.cm) + v(xref_off.rc0) - abs(v(xref_off.cm) - v(xref_off.rc0)))/2 + floor)
let vgs_s1 = vecmax(v(xref_off.gs1) - (v(ant_off) + v(xref_off.sm) - abs(v(ant_off) - v(xref_off.sm)))/2 + floor)
let vgs_s2 = vecmax(v(xref_off.gs2) - (v(xref_off.sm) - abs(v(xref_off.sm)))/2 + floor)
let vgs_ant_off = (vgs_a1 + vgs_a2 + abs(vgs_a1 - vgs_a2))/2
let vgs_cal_off = (vgs_c1 + vgs_c2 + abs(vgs_c1 - vgs_c2))/2
let vgs_shunt_off = (vgs_s1 + vgs_s2 + abs(vgs_s1 - vgs_s2))/2
echo "y_error_off_pct = $&y_error_off_pct"
echo "xa_peak_off = $&xa_peak_off"
echo "vgs_ant_off = $&vgs_ant_off"
echo "vgs_cal_off = $&vgs_cal_off"
echo "vgs_shunt_off = $&vgs_shunt_off"

* worst state
let worst = (y_error_cal_pct + y_error_ant_pct + abs(y_error_cal_pct - y_error_ant_pct))/2
let y_error_pct = (worst + y_error_off_pct + abs(worst - y_error_off_pct))/2
echo "y_error_pct = $&y_error_pct"
.endc
.end
