* NMOS passive I/Q mixer with AC-coupled LO and replica gate bias
.subckt mixer rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vdd vss

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate bias replica
XMrp vt vt rsp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; quarter of the TIA inverter
XMrn vt vt rsn vss sg13_lv_nmos w=1u l=0.5u ng=1 ; trip point within 25 mV of the TIA
XMrh rsp enb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMrf rsn en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMoffvt vt enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the replica off, as in the TIA
XMd vb vb vt vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one Vthn, gm/ID 31 at ss_cold
XMdh vdd enb rd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRd rd vb vss rppd w=0.5u l=38u b=0 ; 20 kohm, 4 uA at tt
XMoff vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCb vb vss cap_cmim w=26u l=26u ; 1 pF against LO kickback

* LO coupling
XCgi loi gi cap_cmim w=4.5u l=4.5u ; 31 fF, inside the 40 fF LO load
XCgib loib gib cap_cmim w=4.5u l=4.5u
XCgq loq gq cap_cmim w=4.5u l=4.5u
XCgqb loqb gqb cap_cmim w=4.5u l=4.5u
XRgi vb gi vss rppd w=0.5u l=96u b=0 ; 49 kohm, gate pole far below the LO
XRgib vb gib vss rppd w=0.5u l=96u b=0
XRgq vb gq vss rppd w=0.5u l=96u b=0
XRgqb vb gqb vss rppd w=0.5u l=96u b=0

* RF coupling
XCri rfi si cap_cmim w=37u l=37u ; 2 pF
XCrq rfq sq cap_cmim w=37u l=37u ; 2 pF

* switches
XMi si gi ifip vss sg13_lv_nmos w=8u l=0.13u ng=2 ; conducts 49 to 51% of the period
XMib si gib ifin vss sg13_lv_nmos w=8u l=0.13u ng=2
XMq sq gq ifqp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMqb sq gqb ifqn vss sg13_lv_nmos w=8u l=0.13u ng=2

* IF shunt for the RF
XCfip ifip vss cap_cmim w=37u l=37u ; 2 pF RF short
XCfin ifin vss cap_cmim w=37u l=37u
XCfqp ifqp vss cap_cmim w=37u l=37u
XCfqn ifqn vss cap_cmim w=37u l=37u

* estimated wiring
Cwloi loi vss 5f
Cwloib loib vss 5f
Cwloq loq vss 5f
Cwloqb loqb vss 5f
Cwsi si vss 10f
Cwsq sq vss 10f
Cwrfi rfi vss 10f
Cwrfq rfq vss 10f
.ends
