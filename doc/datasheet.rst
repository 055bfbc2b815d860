DECAL datasheet
===============

DECAL is a 2.4 GHz antenna-impedance detector for the radio of a wireless microcontroller on
IHP SG13G2. It reports the complex reflection coefficient of the antenna from the leakage at the
tap of the PA balun, used as a hybrid transformer. Its I and Q clocks come from a DTC that is set
to 90 degrees at every enable by a binary search, so the quadrature needs no trim. The phase
detector is drawn and passes DRC and LVS in its own sign-off configuration, but every figure
below still comes from the schematics, with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain for analog and logic
   * - CLK
     - input
     - 2.4 GHz CMOS clock, coherent with the PA drive
   * - CLK_SYS
     - input
     - 32 MHz clock of the search logic
   * - RST_N, EN
     - input
     - reset, and enable (a rising edge starts a calibration)
   * - CAL
     - input
     - 1 selects the 150 ohm reference in place of the antenna
   * - XA, XT, XO
     - analog
     - transformer primary: antenna end, tap, reference end
   * - ANT
     - analog
     - antenna pin, through S_ANT
   * - VIP, VIN, VQP, VQN
     - output
     - TIA outputs; I = VIP - VIN, Q = VQP - VQN. Each drives 0.5 pF to VSS (the sampling
       input of the ADC that reads it)
   * - DONE, CODE<7:0>
     - output
     - calibration complete, and the settled DTC code

Operation
---------

A rising EN powers the DTC, phase detector, comparator, gm stage, mixers and TIAs, and sets the MSB
trial code. After one CLK_SYS period the search logic decides one DTC bit at a time from the MSB
down, bits 7 to 4 in three periods each and bits 3 to 0 in two, because the phase detector needs
longer after the larger code steps of the early bits. It strobes the comparator for the last half
period of the bit, and on the edge that ends the bit it keeps the bit when DEC is 1 (Q lags I by
less than 90 degrees) and sets the next trial code. After the LSB the phase detector and comparator
power down, CODE holds and DONE rises, 21 periods after the blocks power up, which is 0.72 us after
EN at 32 MHz. EN low clears DONE and the search at once, so a low pulse of any length restarts the
search from the MSB. The DTC delay follows VDD, so the settled code holds the quadrature only near
the supply (and, less so, the temperature) at which the search set it, and a code held while VDD
moves across its range can miss the 6 degree limit on the IQ phase error. After VDD changes, take
EN low and high again to recalibrate. While EN is low only the EN synchroniser toggles, and S_ANT
stays closed, so the PA and receiver keep the antenna.

A measurement takes three captures, each the mean of I and Q over whole LO periods once the TIAs
have settled: the PA off (V0), CAL = 1 (Vcal), and the antenna (V). With V = I - jQ,

    Gamma_XA = (V - V0) / (Vcal - V0) x Gamma_cal,

and Gamma at ANT follows from S_ANT's two-port. Gamma_cal and the two-port are those of the refnet
AC run at tt (``python -m decal.refnet_ac --corner tt``), with the isolated-well junctions of the
switches: Gamma_cal = 0.475 at -21.6 degrees, S_ANT loss 0.35 dB.

The outputs carry LO ripple on top of the detected voltage, so the readout assumes that every
capture averages I and Q over whole LO periods. The ADC must either take samples spread evenly
over a whole number of LO periods or integrate over an aperture of several LO periods. In the
``make sim`` run at tt (build/signoff/decal.sim.detect) the ripple at the end of the CAL state
is 1.44 mV peak to peak on I and 1.54 mV on Q, about 0.9% of the 164 mV between the zero and
CAL captures. That run takes each capture as the mean over 20 LO periods (8.3 ns), starting
40 ns after the state changes, and reads the four loads at \|Gamma\| = 0.5 within 1.100 degrees
and 0.0128. With one sample a capture, all three taken at the same LO phase, the same run reads
them within 1.257 degrees and 0.0132, and with the three samples at any LO phases within 2.173
degrees and 0.0211.

Conditions
----------

The transformer is a lumped bench model outside the IP: a 3.5 nH primary (Q 9.3) tapped at
r = 0.16, a 2.9 nH secondary (Q 10.2), k = 0.85. The PA is a differential source behind 2 x 30 ohm
with 2.5 pF across the secondary, delivering -6 dBm to a matched antenna (0.49 V differential
source amplitude) during detection and 0 dBm in the off-mode checks. The tap then carries 22 mV at
|Gamma| = 0.5. A PA with a low output impedance and no tuning capacitor distorts Gamma in a way
that one reference cannot remove (20 degrees and 0.26 in the phasor model), so this output
condition is part of the specification. Every TIA output is loaded with 0.5 pF, and each detection
step settles to 1% of the CAL reference within 40 ns into that load.

Performance
-----------

From the CI run of commit e5f0036 (2026-12-21 at 16:59 UTC), on the schematic (logic rows from
Icarus and the OpenROAD flow), copied from signoff's own table. The nominal rows at every corner
read "not measured" while any corner gives no figure. Their figures at the corners that ran, and
the reasons for the missing corners, are in the README's results section. The whole circuit at
tt settled at code 149 with DONE 0.720 us after EN and read the four loads within 1.39 degrees
and 0.0133. Each TIA output drives 0.5 pF in every figure. The DTC step figures are read a few LO
periods after each code change, with the codes entered in ascending order. The off plates of the
bank float, so a code keeps creeping long after that and the step grows as the plates settle:
these figures understate the settled step.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - whole circuit from enable: search, reference, four phases; detected phase error
     - at most 20
     - 1.39
     - deg
     - tt
     - met on the schematic
   * - whole circuit from enable at every corner; detected phase error
     - at most 20
     - 148.1
     - deg
     - ss_hot
     - missed on the schematic
   * - detected phase error after calibration at \|Gamma\| 0.5, whole circuit from enable at every corner
     - at most 20
     - 148.1
     - deg
     - ss_hot
     - missed on the schematic
   * - detected magnitude error after calibration at \|Gamma\| 0.5, whole circuit from enable at every corner
     - at most 0.1
     - 0.4228
     -
     - ss_hot
     - missed on the schematic
   * - TIA outputs settle after each load step, whole circuit from enable at every corner
     - at most 40
     - 30.56
     - ns
     - ss_hot
     - met on the schematic
   * - detected magnitude error, stretch goal, whole circuit from enable at every corner
     - at most 0.05
     - 0.4228
     -
     - ss_hot
     - missed on the schematic (stretch)
   * - IQ phase error after calibration at the settled code, at the mixer gates
     - at most 6
     - 1.835
     - deg
     - tt sample 6
     - met on the schematic
   * - IQ phase error after calibration at the settled code, nominal run at every corner
     - at most 6
     -
     - deg
     -
     - not measured
   * - comparator decisions change exactly once, between the settled code and one neighbour
     - at least 1, at most 1
     - 1
     -
     - tt sample 1
     - met on the schematic
   * - comparator decisions change exactly once, nominal run at every corner
     - at least 1, at most 1
     -
     -
     -
     - not measured
   * - detected phase error after calibration, worst of four phases at \|Gamma\| 0.5
     - at most 20
     - 1.105
     - deg
     - tt sample 2
     - met on the schematic
   * - detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5
     - at most 0.1
     - 0.02051
     -
     - tt sample 2
     - met on the schematic
   * - detection-mode supply power
     - at most 4
     - 3.895
     - mW
     - tt
     - met on the schematic
   * - detection-mode supply power, stretch goal
     - at most 2
     - 3.895
     - mW
     - tt
     - missed on the schematic (stretch)
   * - supply current with every block powered down, clocks and PA drive running
     - at most 10
     - 4.694
     - uA
     - ff_hot
     - met on the schematic
   * - Q-to-I phase range covers 90 degrees (margin on the nearer side)
     - at least 0
     - 47.693
     - deg
     - tt sample 2
     - met on the schematic
   * - Q-to-I phase range covers 90 degrees, nominal run at every corner
     - at least 0
     -
     - deg
     -
     - not measured
   * - largest phase step between adjacent DTC codes
     - at most 3
     - 3.1719
     - deg
     - tt sample 2
     - missed on the schematic
   * - largest phase step between adjacent DTC codes, nominal run at every corner
     - at most 3
     -
     - deg
     -
     - not measured
   * - worst loop phase margin of the TIAs and the self-biased gm stage
     - at least 60
     - 80.78
     - deg
     - ss_cold
     - met on the schematic
   * - self-biased nodes within 1% of VDD of their final value after enable, from either rail
     - at most 1000
     - 430.59
     - ns
     - ss_cold
     - met on the schematic
   * - calibration complete after enable, full binary search on the model
     - at most 5
     -
     - us
     -
     - not measured
   * - IQ phase after calibration, model against transistors at the same corner
     - at most 3
     -
     - deg
     -
     - not measured
   * - failures of the self-checking bench around the model
     - at most 0
     -
     -
     -
     - not measured
   * - unknown outputs after reset in Icarus
     - at most 0
     - 0
     -
     - tt
     - met
   * - routing and DRC violations after the stock OpenROAD flow
     - at most 0
     - 0
     -
     - tt
     - met
   * - worst setup slack at the slow and fast corners with a 5% derate
     - at least 0
     - 4.283
     - ns
     - tt
     - met
   * - worst hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.134
     - ns
     - tt
     - met

Plots
-----

All three are made by ``python -m decal.plots``. The detected against the true Gamma of the four
loads, in the detect bench and in the whole-circuit run at tt, come from the CI run of commit
5ec3272. The DTC phase against code comes from the ``make dtc-sweep`` run of 2026-12-21 at tt and
ff_cold (third DTC attempt), because the dtc bench in CI measures only the codes that bound the
steps.

.. image:: plots/dtc_phase.png

.. image:: plots/detect_gamma_tt.png

.. image:: plots/function_gamma_tt.png
