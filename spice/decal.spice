* DECAL analog top: blocks wired, search logic outside
.subckt decal clk strobe en_dtc en_pd en_comp en_rx cal c0 c1 c2 c3 c4 c5 c6 c7 dec
+ xa xt xo ant vip vin vqp vqn vdd vss

* quadrature generator and calibration path
Xdtc clk en_dtc c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd vss dtc
Xpd loi loib loq loqb en_pd vx vxn vdd vss pd
Xcomp vxn vx strobe en_comp dec vdd vss comp

* receive path
Xgm xt rfi rfq en_rx vdd vss gm
Xmix rfi rfq loi loib loq loqb en_rx ifip ifin ifqp ifqn vdd vss mixer
Xtip ifip vip en_rx vdd vss tia
Xtin ifin vin en_rx vdd vss tia
Xtqp ifqp vqp en_rx vdd vss tia
Xtqn ifqn vqn en_rx vdd vss tia

* reference network on the primary
Xref xa xo ant cal en_rx vdd vss refnet

* estimated wiring between blocks, removed once drawn
* The four LO nets run about 60 um from the dtc to the mixer and the pd taps, matched in length.
Cw_loi loi vss 10f
Cw_loib loib vss 10f
Cw_loq loq vss 10f
Cw_loqb loqb vss 10f
Cw_rfi rfi vss 5f
Cw_rfq rfq vss 5f
Cw_xt xt vss 15f
.ends decal
