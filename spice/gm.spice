* gm stage on the transformer tap, self-biased inverters in I and Q halves
.subckt gm in outi outq en vdd vss

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* I half
XCi in gi cap_cmim w=37u l=37u ; 2 pF, bias-loop margin 92 degrees or more
XRi outi gi vss rppd w=0.5u l=72u b=3 ; 150 kohm self-bias
XCzi outi gi cap_cmim w=10u l=10u ; 0.15 pF zero in the bias loop
XMpi outi gi spi vdd sg13_lv_pmos w=23.2u l=0.26u ng=4 ; gm/ID 16 at ss_cold, 180 uA at tt
XMni outi gi sni vss sg13_lv_nmos w=6.6u l=0.52u ng=2 ; long against I/Q mismatch, HD3 0.03% at ss_cold
XMhi spi enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; 10 mV drop at tt
XMfi sni en vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 10 mV drop at tt
XMoffi outi enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the stage off, as in the TIA

* Q half
XCq in gq cap_cmim w=37u l=37u
XRq outq gq vss rppd w=0.5u l=72u b=3
XCzq outq gq cap_cmim w=10u l=10u
XMpq outq gq spq vdd sg13_lv_pmos w=23.2u l=0.26u ng=4
XMnq outq gq snq vss sg13_lv_nmos w=6.6u l=0.52u ng=2
XMhq spq enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMfq snq en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XMoffq outq enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wiring
Cwin in vss 10f
Cwgi gi vss 3f
Cwgq gq vss 3f
Cwoi outi vss 8f
Cwoq outq vss 8f
.ends
