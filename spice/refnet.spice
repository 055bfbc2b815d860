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
* Bodies sit in isolated p-wells. The kit's isolbox model pulls a resistor-fed body to about
* -8 V at DC, so the well junctions are left out of the schematic. Tied to the substrate
* instead, the junctions turn Gamma_cal to -51 degrees and S_ANT loses 0.73 dB.

* S_CAL and R_CAL, six units in series
XMcal1 xa gc1 cm bc1 sg13_lv_nmos w=200u l=0.13u ng=20 ; 6 ohm closed at tt
XMcal2 cm gc2 rc0 bc2 sg13_lv_nmos w=200u l=0.13u ng=20
XRgc1 gcal gc1 vss rppd w=0.5u l=11.4u b=0 ; 6 kohm, 60 times the gate reactance at 2.4 GHz
XRgc2 gcal gc2 vss rppd w=0.5u l=11.4u b=0
XRbc1 bc1 vss vss rppd w=0.5u l=76u b=0 ; 39 kohm, body follows the RF
XRbc2 bc2 vss vss rppd w=0.5u l=76u b=0
XRc1 rc0 rc1 vss rppd w=10u l=0.65u b=0 ; Gamma_cal 0.49 at tt
XRc2 rc1 rc2 vss rppd w=10u l=0.65u b=0
XRc3 rc2 rc3 vss rppd w=10u l=0.65u b=0
XRc4 rc3 rc4 vss rppd w=10u l=0.65u b=0
XRc5 rc4 rc5 vss rppd w=10u l=0.65u b=0
XRc6 rc5 vss vss rppd w=10u l=0.65u b=0

* S_ANT
XMant1 xa ga1 am ba1 sg13_lv_nmos w=800u l=0.13u ng=80 ; 0.25 dB loss at ss_hot
XMant2 am ga2 ant ba2 sg13_lv_nmos w=800u l=0.13u ng=80
XRga1 gant ga1 vss rppd w=0.5u l=3.8u b=0 ; 2 kohm, gate tracks the RF and settles in 4 ns
XRga2 gant ga2 vss rppd w=0.5u l=3.8u b=0
XRba1 ba1 vss vss rppd w=0.5u l=76u b=0 ; 39 kohm
XRba2 ba2 vss vss rppd w=0.5u l=76u b=0

* isolation shunt
XMs1 ant gs1 sm bs1 sg13_lv_nmos w=40u l=0.13u ng=4 ; ANT held to 24 mV in CAL
XMs2 sm gs2 vss bs2 sg13_lv_nmos w=40u l=0.13u ng=4
XRgs1 gcal gs1 vss rppd w=0.5u l=11.4u b=0
XRgs2 gcal gs2 vss rppd w=0.5u l=11.4u b=0
XRbs1 bs1 vss vss rppd w=0.5u l=76u b=0
XRbs2 bs2 vss vss rppd w=0.5u l=76u b=0

* estimated wiring
Cwxa xa vss 20f
Cwxo xo vss 10f
Cwant ant vss 20f
Cwrc rc0 vss 5f
Cwsm sm vss 5f
Cwam am vss 10f
Cwcm cm vss 5f
.ends
