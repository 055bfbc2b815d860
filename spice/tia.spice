* resistor-feedback inverter TIA
.subckt tia in out en vdd vss

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inverter
XMp out in sp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMn out in sn vss sg13_lv_nmos w=4u l=0.5u ng=1
XMh sp enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMf sn en vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* feedback
XRf in out vss rppd w=1u l=46u b=0
XCf in out cap_cmim w=18u l=18u

* estimated wiring
Cwin in vss 5f
Cwout out vss 10f
.ends
