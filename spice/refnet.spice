* reference network: R_OPT, switched R_CAL, antenna switch and isolation shunt
.subckt refnet xa xo ant cal en vdd vss

* switch control
XMna1 gant en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1 kohm into 4 pF of S_ANT gates
XMna2 gant cal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMna3 gant en na vss sg13_lv_nmos w=4u l=0.13u ng=2
XMna4 na cal vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMnb1 gcal gant vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMnb2 gcal gant vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* R_OPT, three units in parallel
XRo1 xo vss vss rppd w=10u l=0.65u b=0 ; 24 ohm a unit, 8 ohm in all
XRo2 xo vss vss rppd w=10u l=0.65u b=0
XRo3 xo vss vss rppd w=10u l=0.65u b=0

* Every switch is two devices in series, each with its own gate and body resistor, so an
* open switch splits the swing and its peak Vgs stays below 0.21 V at ff_hot. A single open
* device leaked 4.9% of the XA admittance there at 0 dBm.
* Bodies sit in isolated p-wells, each in its own deep n-well fed from VDD through a large
* rppd, so the deep n-well follows the RF and its small junction to the substrate sits in series
* with the large p-well junction. The junctions are plain capacitors at their zero-bias area values
* (0.97 and 0.07 fF/um2), because the kit's isolbox diodes pulled a resistor-fed body to -7.9 V
* at -40 C. Zero bias is the largest value the junctions take, since both are reverse biased.

* S_CAL and R_CAL, six units in series
XMcal1 xa gc1 cm bc1 sg13_lv_nmos w=200u l=0.13u ng=20 ; 6 ohm closed at tt
XMcal2 cm gc2 rc0 bc2 sg13_lv_nmos w=200u l=0.13u ng=20
XRgc1 gcal gc1 vss rppd w=0.5u l=11.4u b=0 ; 6 kohm, 60 times the gate reactance at 2.4 GHz
XRgc2 gcal gc2 vss rppd w=0.5u l=11.4u b=0
XRbc1 bc1 vss vss rppd w=0.5u l=76u b=0 ; 39 kohm, body follows the RF
XRbc2 bc2 vss vss rppd w=0.5u l=76u b=0

* S_CAL wells, p-well 12 x 11.5 um and deep n-well 14.1 x 13.6 um
Cpwc1 bc1 nc1 134f ; 138 um2 at 0.97 fF/um2
Cpwc2 bc2 nc2 134f
Cnwc1 nc1 vss 13.4f ; 192 um2 at 0.07 fF/um2
Cnwc2 nc2 vss 13.4f
XRnc1 vdd nc1 vss rppd w=0.5u l=76u b=0 ; 39 kohm
XRnc2 vdd nc2 vss rppd w=0.5u l=76u b=0
XRc1 rc0 rc1 vss rppd w=10u l=0.65u b=0 ; Gamma_cal 0.475 at -21.6 degrees at tt
XRc2 rc1 rc2 vss rppd w=10u l=0.65u b=0
XRc3 rc2 rc3 vss rppd w=10u l=0.65u b=0
XRc4 rc3 rc4 vss rppd w=10u l=0.65u b=0
XRc5 rc4 rc5 vss rppd w=10u l=0.65u b=0
XRc6 rc5 vss vss rppd w=10u l=0.65u b=0

* S_ANT
XMant1 xa ga1 am ba1 sg13_lv_nmos w=800u l=0.13u ng=80 ; 0.37 dB loss at ss_hot, 0.38 dB at ff_hot
XMant2 am ga2 ant ba2 sg13_lv_nmos w=800u l=0.13u ng=80
XRga1 gant ga1 vss rppd w=0.5u l=3.8u b=0 ; 2 kohm, gate tracks the RF and settles in 4 ns
XRga2 gant ga2 vss rppd w=0.5u l=3.8u b=0
XRba1 ba1 vss vss rppd w=0.5u l=76u b=0 ; 39 kohm
XRba2 ba2 vss vss rppd w=0.5u l=76u b=0

* S_ANT wells, p-well 42.5 x 11.5 um and deep n-well 44.6 x 13.6 um
Cpwa1 ba1 na1 474f ; 489 um2 at 0.97 fF/um2
Cpwa2 ba2 na2 474f
Cnwa1 na1 vss 42.5f ; 607 um2 at 0.07 fF/um2
Cnwa2 na2 vss 42.5f
XRna1 vdd na1 vss rppd w=0.5u l=76u b=0 ; 39 kohm, 25 times the junction reactance
XRna2 vdd na2 vss rppd w=0.5u l=76u b=0

* isolation shunt
XMs1 ant gs1 sm bs1 sg13_lv_nmos w=40u l=0.13u ng=4 ; ANT held to 24 mV in CAL
XMs2 sm gs2 vss bs2 sg13_lv_nmos w=40u l=0.13u ng=4
XRgs1 gcal gs1 vss rppd w=0.5u l=11.4u b=0
XRgs2 gcal gs2 vss rppd w=0.5u l=11.4u b=0
XRbs1 bs1 vss vss rppd w=0.5u l=76u b=0
XRbs2 bs2 vss vss rppd w=0.5u l=76u b=0

* shunt wells, p-well 3.8 x 11.5 um and deep n-well 5.9 x 13.6 um
Cpws1 bs1 ns1 43f ; 44 um2 at 0.97 fF/um2
Cpws2 bs2 ns2 43f
Cnws1 ns1 vss 5.6f ; 80 um2 at 0.07 fF/um2
Cnws2 ns2 vss 5.6f
XRns1 vdd ns1 vss rppd w=0.5u l=76u b=0
XRns2 vdd ns2 vss rppd w=0.5u l=76u b=0

* estimated wiring
Cwxa xa vss 20f
Cwxo xo vss 10f
Cwant ant vss 20f
Cwrc rc0 vss 5f
Cwsm sm vss 5f
Cwam am vss 10f
Cwcm cm vss 5f
.ends
