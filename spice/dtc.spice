* DTC quadrature generator, written by python/decal/dtc_netlist.py
.subckt dtc clk en c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd vss

* clock gate, shared by both paths
XMng1 ck clk ngx vss sg13_lv_nmos w=3u l=0.13u ng=1
XMng2 ngx en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMpg1 ck clk vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
XMpg2 ck en vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; holds ck high and the chains still when off

* I path
XMni1 id1 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 0.6 kohm at tt, beside 1 kohm of rppd
XMpi1 id1 ck vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi1 id1 in1 vss rppd w=0.5u l=1.6u b=0 ; sets part of the delay, so the range spreads less over the corners
XMni2 id2 in1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpi2 id2 in1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi2 id2 in2 vss rppd w=0.5u l=1.6u b=0
XMni3 id3 in2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpi3 id3 in2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi3 id3 in3 vss rppd w=0.5u l=1.6u b=0
XMni4 id4 in3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpi4 id4 in3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi4 id4 in4 vss rppd w=0.5u l=1.6u b=0
XMni5 id5 in4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpi5 id5 in4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi5 id5 in5 vss rppd w=0.5u l=1.6u b=0
XMni6 id6 in5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpi6 id6 in5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRi6 id6 in6 vss rppd w=0.5u l=1.6u b=0
XMnir3 ir3 in6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpir3 ir3 in6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XMnia it ir3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; one inverter against two faster ones
XMpia it ir3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1
XMnib1 iu1 ir3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpib1 iu1 ir3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1
XMnib2 ic iu1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMpib2 ic iu1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
XMnix1 ic it vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; aligns the two branches
XMpix1 ic it vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
XMnix2 it ic vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpix2 it ic vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
XMnio loi it vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; drives 55 fF of LO line in 25 ps at tt
XMpio loi it vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3
XMniob loib ic vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMpiob loib ic vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3

* I bank
XCi7s1_0 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi7s1_1 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi7s1_2 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi7s1_3 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi7s1_4 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi7s2_0 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi7s2_1 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi7s2_2 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi7s2_3 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi7s2_4 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi7s3_0 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi7s3_1 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi7s3_2 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi7s3_3 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi7s3_4 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi7s4_0 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi7s4_1 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi7s4_2 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi7s4_3 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi7s4_4 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi7s5_0 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi7s5_1 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi7s5_2 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi7s5_3 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi7s5_4 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi7s6_0 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi7s6_1 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi7s6_2 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi7s6_3 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi7s6_4 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi6s1_0 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi6s1_1 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi6s1_2 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi6s2_0 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi6s2_1 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi6s2_2 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi6s3_0 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi6s3_1 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi6s3_2 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi6s4_0 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi6s4_1 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi6s4_2 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi6s5_0 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi6s5_1 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi6s6_0 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi6s6_1 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi5s1_0 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi5s1_1 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi5s2_0 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi5s2_1 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi5s3_0 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi5s4_0 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi5s5_0 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi5s6_0 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi4s3_0 in3 ip3 cap_cmim w=1.14u l=1.14u
XCi4s4_0 in4 ip4 cap_cmim w=1.14u l=1.14u
XCi4s5_0 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi4s6_0 in6 ip6 cap_cmim w=1.14u l=1.14u
XCi3s1_0 in1 ip1 cap_cmim w=1.14u l=1.14u
XCi3s2_0 in2 ip2 cap_cmim w=1.14u l=1.14u
XCi2s5_0 in5 ip5 cap_cmim w=1.14u l=1.14u
XCi1s6_0 in6 ib1s6 cap_cmim w=1.14u l=1.14u
XCi1f6_0 ib1s6 vss cap_cmim w=1.14u l=1.14u
XMsi1s6 ib1s6 vss vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCi0s6_0 in6 ib0s6 cap_cmim w=1.14u l=1.14u
XCi0f6_0 ib0s6 vss cap_cmim w=1.14u l=1.14u
XCi0f6_1 ib0s6 vss cap_cmim w=1.14u l=1.14u
XCi0f6_2 ib0s6 vss cap_cmim w=1.14u l=1.14u
XMsi0s6 ib0s6 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XMsip1 ip1 vss vss vss sg13_lv_nmos w=8.8u l=0.13u ng=1
XMsip2 ip2 vss vss vss sg13_lv_nmos w=8.8u l=0.13u ng=1
XMsip3 ip3 vss vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XMsip4 ip4 vss vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XMsip5 ip5 vss vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XMsip6 ip6 vss vss vss sg13_lv_nmos w=7.2u l=0.13u ng=1

* Q path
XMnq1 qd1 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 0.6 kohm at tt, beside 1 kohm of rppd
XMpq1 qd1 ck vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq1 qd1 qn1 vss rppd w=0.5u l=1.6u b=0 ; sets part of the delay, so the range spreads less over the corners
XMnq2 qd2 qn1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpq2 qd2 qn1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq2 qd2 qn2 vss rppd w=0.5u l=1.6u b=0
XMnq3 qd3 qn2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpq3 qd3 qn2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq3 qd3 qn3 vss rppd w=0.5u l=1.6u b=0
XMnq4 qd4 qn3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpq4 qd4 qn3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq4 qd4 qn4 vss rppd w=0.5u l=1.6u b=0
XMnq5 qd5 qn4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpq5 qd5 qn4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq5 qd5 qn5 vss rppd w=0.5u l=1.6u b=0
XMnq6 qd6 qn5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpq6 qd6 qn5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XRq6 qd6 qn6 vss rppd w=0.5u l=1.6u b=0
XMnqr3 qr3 qn6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpqr3 qr3 qn6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XMnqa qt qr3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; one inverter against two faster ones
XMpqa qt qr3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1
XMnqb1 qu1 qr3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpqb1 qu1 qr3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1
XMnqb2 qc qu1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMpqb2 qc qu1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
XMnqx1 qc qt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; aligns the two branches
XMpqx1 qc qt vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
XMnqx2 qt qc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpqx2 qt qc vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
XMnqo loq qt vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; drives 55 fF of LO line in 25 ps at tt
XMpqo loq qt vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3
XMnqob loqb qc vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMpqob loqb qc vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3

* Q bank
XCq7s1_0 qn1 qb7s1 cap_cmim w=1.14u l=1.14u
XCq7s1_1 qn1 qb7s1 cap_cmim w=1.14u l=1.14u
XCq7s1_2 qn1 qb7s1 cap_cmim w=1.14u l=1.14u
XCq7s1_3 qn1 qb7s1 cap_cmim w=1.14u l=1.14u
XCq7s1_4 qn1 qb7s1 cap_cmim w=1.14u l=1.14u
XMsq7s1 qb7s1 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq7s2_0 qn2 qb7s2 cap_cmim w=1.14u l=1.14u
XCq7s2_1 qn2 qb7s2 cap_cmim w=1.14u l=1.14u
XCq7s2_2 qn2 qb7s2 cap_cmim w=1.14u l=1.14u
XCq7s2_3 qn2 qb7s2 cap_cmim w=1.14u l=1.14u
XCq7s2_4 qn2 qb7s2 cap_cmim w=1.14u l=1.14u
XMsq7s2 qb7s2 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq7s3_0 qn3 qb7s3 cap_cmim w=1.14u l=1.14u
XCq7s3_1 qn3 qb7s3 cap_cmim w=1.14u l=1.14u
XCq7s3_2 qn3 qb7s3 cap_cmim w=1.14u l=1.14u
XCq7s3_3 qn3 qb7s3 cap_cmim w=1.14u l=1.14u
XCq7s3_4 qn3 qb7s3 cap_cmim w=1.14u l=1.14u
XMsq7s3 qb7s3 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq7s4_0 qn4 qb7s4 cap_cmim w=1.14u l=1.14u
XCq7s4_1 qn4 qb7s4 cap_cmim w=1.14u l=1.14u
XCq7s4_2 qn4 qb7s4 cap_cmim w=1.14u l=1.14u
XCq7s4_3 qn4 qb7s4 cap_cmim w=1.14u l=1.14u
XCq7s4_4 qn4 qb7s4 cap_cmim w=1.14u l=1.14u
XMsq7s4 qb7s4 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq7s5_0 qn5 qb7s5 cap_cmim w=1.14u l=1.14u
XCq7s5_1 qn5 qb7s5 cap_cmim w=1.14u l=1.14u
XCq7s5_2 qn5 qb7s5 cap_cmim w=1.14u l=1.14u
XCq7s5_3 qn5 qb7s5 cap_cmim w=1.14u l=1.14u
XCq7s5_4 qn5 qb7s5 cap_cmim w=1.14u l=1.14u
XMsq7s5 qb7s5 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq7s6_0 qn6 qb7s6 cap_cmim w=1.14u l=1.14u
XCq7s6_1 qn6 qb7s6 cap_cmim w=1.14u l=1.14u
XCq7s6_2 qn6 qb7s6 cap_cmim w=1.14u l=1.14u
XCq7s6_3 qn6 qb7s6 cap_cmim w=1.14u l=1.14u
XCq7s6_4 qn6 qb7s6 cap_cmim w=1.14u l=1.14u
XMsq7s6 qb7s6 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCq6s1_0 qn1 qb6s1 cap_cmim w=1.14u l=1.14u
XCq6s1_1 qn1 qb6s1 cap_cmim w=1.14u l=1.14u
XCq6s1_2 qn1 qb6s1 cap_cmim w=1.14u l=1.14u
XMsq6s1 qb6s1 c6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XCq6s2_0 qn2 qb6s2 cap_cmim w=1.14u l=1.14u
XCq6s2_1 qn2 qb6s2 cap_cmim w=1.14u l=1.14u
XCq6s2_2 qn2 qb6s2 cap_cmim w=1.14u l=1.14u
XMsq6s2 qb6s2 c6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XCq6s3_0 qn3 qb6s3 cap_cmim w=1.14u l=1.14u
XCq6s3_1 qn3 qb6s3 cap_cmim w=1.14u l=1.14u
XCq6s3_2 qn3 qb6s3 cap_cmim w=1.14u l=1.14u
XMsq6s3 qb6s3 c6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XCq6s4_0 qn4 qb6s4 cap_cmim w=1.14u l=1.14u
XCq6s4_1 qn4 qb6s4 cap_cmim w=1.14u l=1.14u
XCq6s4_2 qn4 qb6s4 cap_cmim w=1.14u l=1.14u
XMsq6s4 qb6s4 c6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XCq6s5_0 qn5 qb6s5 cap_cmim w=1.14u l=1.14u
XCq6s5_1 qn5 qb6s5 cap_cmim w=1.14u l=1.14u
XMsq6s5 qb6s5 c6 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XCq6s6_0 qn6 qb6s6 cap_cmim w=1.14u l=1.14u
XCq6s6_1 qn6 qb6s6 cap_cmim w=1.14u l=1.14u
XMsq6s6 qb6s6 c6 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XCq5s1_0 qn1 qb5s1 cap_cmim w=1.14u l=1.14u
XCq5s1_1 qn1 qb5s1 cap_cmim w=1.14u l=1.14u
XMsq5s1 qb5s1 c5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XCq5s2_0 qn2 qb5s2 cap_cmim w=1.14u l=1.14u
XCq5s2_1 qn2 qb5s2 cap_cmim w=1.14u l=1.14u
XMsq5s2 qb5s2 c5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XCq5s3_0 qn3 qb5s3 cap_cmim w=1.14u l=1.14u
XMsq5s3 qb5s3 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq5s4_0 qn4 qb5s4 cap_cmim w=1.14u l=1.14u
XMsq5s4 qb5s4 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq5s5_0 qn5 qb5s5 cap_cmim w=1.14u l=1.14u
XMsq5s5 qb5s5 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq5s6_0 qn6 qb5s6 cap_cmim w=1.14u l=1.14u
XMsq5s6 qb5s6 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq4s3_0 qn3 qb4s3 cap_cmim w=1.14u l=1.14u
XMsq4s3 qb4s3 c4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq4s4_0 qn4 qb4s4 cap_cmim w=1.14u l=1.14u
XMsq4s4 qb4s4 c4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq4s5_0 qn5 qb4s5 cap_cmim w=1.14u l=1.14u
XMsq4s5 qb4s5 c4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq4s6_0 qn6 qb4s6 cap_cmim w=1.14u l=1.14u
XMsq4s6 qb4s6 c4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq3s1_0 qn1 qb3s1 cap_cmim w=1.14u l=1.14u
XMsq3s1 qb3s1 c3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq3s2_0 qn2 qb3s2 cap_cmim w=1.14u l=1.14u
XMsq3s2 qb3s2 c3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq2s5_0 qn5 qb2s5 cap_cmim w=1.14u l=1.14u
XMsq2s5 qb2s5 c2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq1s6_0 qn6 qb1s6 cap_cmim w=1.14u l=1.14u
XCq1f6_0 qb1s6 vss cap_cmim w=1.14u l=1.14u
XMsq1s6 qb1s6 c1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XCq0s6_0 qn6 qb0s6 cap_cmim w=1.14u l=1.14u
XCq0f6_0 qb0s6 vss cap_cmim w=1.14u l=1.14u
XCq0f6_1 qb0s6 vss cap_cmim w=1.14u l=1.14u
XCq0f6_2 qb0s6 vss cap_cmim w=1.14u l=1.14u
XMsq0s6 qb0s6 c0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* estimated wiring, removed once drawn
Cwck ck vss 5f
Cwin1 in1 vss 2f
Cwin2 in2 vss 2f
Cwin3 in3 vss 2f
Cwin4 in4 vss 2f
Cwin5 in5 vss 2f
Cwin6 in6 vss 2f
Cwit it vss 2f
Cwic ic vss 2f
Cwqn1 qn1 vss 2f
Cwqn2 qn2 vss 2f
Cwqn3 qn3 vss 2f
Cwqn4 qn4 vss 2f
Cwqn5 qn5 vss 2f
Cwqn6 qn6 vss 2f
Cwqt qt vss 2f
Cwqc qc vss 2f
.ends dtc
