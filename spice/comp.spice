* StrongARM comparator with SR latch, PMOS input pair
.subckt comp inp inn clk en dec vdd vss

* strobe gated by enable, low while deciding
XMng1 nb clk ng vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 2 um, turns the tail on within the decision budget
XMng2 ng en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpg1 nb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpg2 nb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input pair and tail
XMt tail nb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMi1 x1 inp tail vdd sg13_lv_pmos w=12u l=0.25u ng=1  $ 3 um2, as large as the 5 ns decision at ss_cold allows
XMi2 x2 inn tail vdd sg13_lv_pmos w=12u l=0.25u ng=1

* regenerative latch
XMl1 outn outp x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl2 outp outn x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl3 outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMl4 outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset to ground between strobes
XMr1 x1 nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr2 x2 nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr3 outn nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr4 outp nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverters give both latch sides the same load while they regenerate
XMbp1 sn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn1 sn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbp2 rn outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn2 rn outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NAND SR latch holds dec until the next strobe
XMs1 dec sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs2 dec decb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs3 dec sn sa vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs4 sa decb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs5 decb rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs6 decb dec vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs7 decb rn sb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs8 sb dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wiring
Cwx1 x1 vss 1f
Cwx2 x2 vss 1f
Cwop outp vss 2f
Cwon outn vss 2f
Cwsn sn vss 1f
Cwrn rn vss 1f
Cwd dec vss 3f
.ends comp
