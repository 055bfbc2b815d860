* reference network: R_OPT, switched R_CAL, antenna switch and isolation shunt
.subckt refnet xa xo ant cal en vdd vss

* switch control
XMna1 gant en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna2 gant cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna3 gant en na vss sg13_lv_nmos w=1u l=0.13u ng=1
XMna4 na cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnb1 gcal gant vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMnb2 gcal gant vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* R_OPT, three units in parallel
XRo1 xo vss vss rppd w=10u l=0.65u b=0
XRo2 xo vss vss rppd w=10u l=0.65u b=0
XRo3 xo vss vss rppd w=10u l=0.65u b=0

* S_CAL and R_CAL, six units in series
XMcal xa gc rc0 bc sg13_lv_nmos w=150u l=0.13u ng=15
XRgc gcal gc vss rppd w=0.5u l=38u b=0
XRbc bc vss vss rppd w=0.5u l=76u b=0
XRc1 rc0 rc1 vss rppd w=10u l=0.65u b=0
XRc2 rc1 rc2 vss rppd w=10u l=0.65u b=0
XRc3 rc2 rc3 vss rppd w=10u l=0.65u b=0
XRc4 rc3 rc4 vss rppd w=10u l=0.65u b=0
XRc5 rc4 rc5 vss rppd w=10u l=0.65u b=0
XRc6 rc5 vss vss rppd w=10u l=0.65u b=0

* S_ANT, 0.5 dB at ss_cold
XMant xa ga ant ba sg13_lv_nmos w=400u l=0.13u ng=40
XRga gant ga vss rppd w=0.5u l=19u b=0
XRba ba vss vss rppd w=0.5u l=76u b=0

* isolation shunt, stacked so that the open pair splits the antenna swing
XMs1 ant gs1 sm bs1 sg13_lv_nmos w=40u l=0.13u ng=4
XMs2 sm gs2 vss bs2 sg13_lv_nmos w=40u l=0.13u ng=4
XRgs1 gcal gs1 vss rppd w=0.5u l=76u b=0
XRgs2 gcal gs2 vss rppd w=0.5u l=76u b=0
XRbs1 bs1 vss vss rppd w=0.5u l=76u b=0
XRbs2 bs2 vss vss rppd w=0.5u l=76u b=0

* estimated wiring
Cwxa xa vss 20f
Cwxo xo vss 10f
Cwant ant vss 20f
Cwrc rc0 vss 5f
Cwsm sm vss 5f
.ends
