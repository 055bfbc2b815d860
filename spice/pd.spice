* symmetrical XOR/XNOR phase detector with two RC poles per output
.subckt pd loi loib loq loqb en vx vxn vdd vss

* LO gated by enable
* Each LO line drives only one NAND input, so all four see the same load, and the
* gates below get sharp local edges. With en low every gate input sits high and nothing toggles.
XMgp1 li en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgp2 li loib vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMgn1 li loib gi vss sg13_lv_nmos w=6u l=0.13u ng=1  $ 6 um against delay mismatch
XMgn2 gi en vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgp3 lib en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgp4 lib loi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMgn3 lib loi gib vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgn4 gib en vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgp5 lq en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgp6 lq loqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMgn5 lq loqb gq vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgn6 gq en vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgp7 lqb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgp8 lqb loq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMgn7 lqb loq gqb vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgn8 gqb en vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* XOR of I and Q
* Every series pair is doubled with its order swapped, so that each local line sees the same
* load and stack position in both gates.
XMnx1 yx li nx1 vss sg13_lv_nmos w=1.5u l=0.2u ng=1  $ 0.2 um long, length mismatch set the offset at 0.13 um
XMnx2 nx1 lq vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx3 yx lq nx3 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx4 nx3 li vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx5 yx lib nx5 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx6 nx5 lqb vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx7 yx lqb nx7 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnx8 nx7 lib vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMpx1 vdd lib px1 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx2 px1 lq yx vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx3 vdd lq px3 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx4 px3 lib yx vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx5 vdd li px5 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx6 px5 lqb yx vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx7 vdd lqb px7 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpx8 px7 li yx vdd sg13_lv_pmos w=1.5u l=0.2u ng=1

* XNOR, the same gate with lq and lqb swapped
XMnn1 yn li nn1 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn2 nn1 lqb vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn3 yn lqb nn3 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn4 nn3 li vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn5 yn lib nn5 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn6 nn5 lq vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn7 yn lq nn7 vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMnn8 nn7 lib vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMpn1 vdd lib pn1 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn2 pn1 lqb yn vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn3 vdd lqb pn3 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn4 pn3 lib yn vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn5 vdd li pn5 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn6 pn5 lq yn vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn7 vdd lq pn7 vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
XMpn8 pn7 li yn vdd sg13_lv_pmos w=1.5u l=0.2u ng=1

* averaging ladder
* The second section has about three times the first one's impedance, so that it loads the first
* little and the slow pole stays near 1.7 times a section's RC instead of 2.6 times. The first
* resistor stays well above the XOR gates' own output resistance at ss_hot.
XRx1 yx mx vss rppd w=0.5u l=39u b=0       $ 20 kohm
XCx1 mx vss cap_cmim w=11u l=11u           $ 0.18 pF, 3.7 ns with the gate
XRx2 mx vx vss rppd w=0.5u l=108u b=0      $ 56 kohm into about 55 fF with the comparator
XCx2 vx vss cap_cmim w=4u l=4u
XRn1 yn mn vss rppd w=0.5u l=39u b=0
XCn1 mn vss cap_cmim w=11u l=11u
XRn2 mn vxn vss rppd w=0.5u l=108u b=0
XCn2 vxn vss cap_cmim w=4u l=4u

* estimated wiring
Cwli li vss 2f
Cwlib lib vss 2f
Cwlq lq vss 2f
Cwlqb lqb vss 2f
Cwyx yx vss 2f
Cwyn yn vss 2f
Cwvx vx vss 3f
Cwvxn vxn vss 3f
.ends pd
