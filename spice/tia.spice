* resistor-feedback inverter TIA
.subckt tia in out en vdd vss

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inverter
XMp out in sp vdd sg13_lv_pmos w=15.2u l=0.5u ng=2 ; gm/ID 12.5 at ss_cold, 90 uA at tt
XMn out in sn vss sg13_lv_nmos w=3.8u l=0.5u ng=1 ; long for 15.7 dB loop gain at ss_cold
XMh sp enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; 10 mV drop at tt
XMf sn en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 10 mV drop at tt
* Off, the output and through Rf the input are pulled to vss. The open header and footer alone
* leave them where the two leakages balance, near mid-rail at ss_cold, and the operating point fails.
XMoff out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* feedback
XRf in out vss rppd w=1u l=46u b=0 ; 12 kohm IF gain
XCf in out cap_cmim w=10u l=10u ; 0.15 pF, settles in 30 ns at ss_hot into 0.5 pF

* estimated wiring
Cwin in vss 5f
Cwout out vss 10f
.ends
