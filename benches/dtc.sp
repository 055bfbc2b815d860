DTC code sweep: Q-to-I phase at all 256 codes in one transient
.option num_threads=1
.options method=trap reltol=1e-3

* supplies, bench drivers on their own rail
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}

* 2.4 GHz clock through a kit buffer
.param period=416.667p tcode={3*period} tstart=5n edge=50p
Vck ck0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xck clk ck0 vdrv 0 sg13g2_buf_4

* code bits count up one code per tcode
Vc0 c0 0 pulse(0 {vdd} {tstart+1*tcode} {edge} {edge} {1*tcode-edge} {2*tcode})
Vc1 c1 0 pulse(0 {vdd} {tstart+2*tcode} {edge} {edge} {2*tcode-edge} {4*tcode})
Vc2 c2 0 pulse(0 {vdd} {tstart+4*tcode} {edge} {edge} {4*tcode-edge} {8*tcode})
Vc3 c3 0 pulse(0 {vdd} {tstart+8*tcode} {edge} {edge} {8*tcode-edge} {16*tcode})
Vc4 c4 0 pulse(0 {vdd} {tstart+16*tcode} {edge} {edge} {16*tcode-edge} {32*tcode})
Vc5 c5 0 pulse(0 {vdd} {tstart+32*tcode} {edge} {edge} {32*tcode-edge} {64*tcode})
Vc6 c6 0 pulse(0 {vdd} {tstart+64*tcode} {edge} {edge} {64*tcode-edge} {128*tcode})
Vc7 c7 0 pulse(0 {vdd} {tstart+128*tcode} {edge} {edge} {128*tcode-edge} {256*tcode})

Xdtc clk en c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd 0 dtc

* LO lines loaded by the real phase detector and mixer on their own supply, and 10 fF of wire each
Vload vload 0 {vdd}
Xpd loi loib loq loqb en vx vxn vload 0 pd
Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vload 0 mixer
Vmid mid 0 {vdd/2}
Rrfi rfi mid 10k
Rrfq rfq mid 10k
Rifip ifip mid 10k
Rifin ifin mid 10k
Rifqp ifqp mid 10k
Rifqn ifqn mid 10k
Cwloi loi 0 10f
Cwloib loib 0 10f
Cwloq loq 0 10f
Cwloqb loqb 0 10f

.save v(vdd) v(loi) v(loq) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) i(vdd)
.tran 2p {tstart+256*tcode+10p} 0 10p

.control
run
meas tran idd avg i(vdd) from=5n
if idd ge 0
  echo "error: supply current not measured"
else
  let power = -1e3*idd*v(vdd)[0]
  echo dtc_power_mw = $&power
end
linearize v(loi) v(loq) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
wrdata dtc_sweep.txt v(loi) v(loq) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
rusage all
shell python3 -m decal.cputime probe ngspice_cpu.txt
.endc
.end
