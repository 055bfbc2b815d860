DECAL datasheet
===============

DECAL is a 2.4 GHz antenna-impedance detector for the radio of a wireless microcontroller on
IHP SG13G2. It reports the complex reflection coefficient of the antenna from the leakage at the
tap of the PA balun, used as a hybrid transformer. Its I and Q clocks come from a DTC that is set
to 90 degrees at every enable by a binary search, so the quadrature needs no trim. Every figure
below is from the schematic with estimated wire loads; nothing is drawn yet.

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
     - TIA outputs; I = VIP - VIN, Q = VQP - VQN
   * - DONE, CODE<7:0>
     - output
     - calibration complete, and the settled DTC code

Operation
---------

A rising EN powers the DTC, phase detector, comparator, gm stage, mixers and TIAs. After eight
CLK_SYS periods the search logic tries one DTC bit every four periods from the MSB down: it sets
the trial code, strobes the comparator three periods later, and keeps the bit when DEC is 1 (Q
lags I by less than 90 degrees). After the LSB the phase detector and comparator power down,
CODE holds and DONE rises, 1.34 us after EN. While EN is low only the EN synchroniser toggles,
and S_ANT stays closed, so the PA and receiver keep the antenna.

A measurement takes three captures, each the mean of I and Q over whole LO periods once the TIAs
have settled: the PA off (V0), CAL = 1 (Vcal), and the antenna (V). With V = I - jQ,

    Gamma_XA = (V - V0) / (Vcal - V0) x Gamma_cal,

and Gamma at ANT follows from S_ANT's two-port. Gamma_cal and the two-port are those of the refnet
AC run at tt: Gamma_cal = 0.471 at -17.2 degrees, S_ANT loss 0.33 dB.

Conditions
----------

The transformer is a lumped bench model outside the IP: a 3.5 nH primary (Q 9.3) tapped at
r = 0.16, a 2.9 nH secondary (Q 10.2), k = 0.85. The PA is a differential source behind 2 x 30 ohm
with 2.5 pF across the secondary, delivering -6 dBm to a matched antenna (0.49 V differential
source amplitude) during detection and 0 dBm in the off-mode checks. The tap then carries 22 mV at
|Gamma| = 0.5. A PA with a low output impedance and no tuning capacitor distorts Gamma in a way
that one reference cannot remove (20 degrees and 0.26 in the phasor model), so this output
condition is part of the specification.

Performance
-----------

PERFORMANCE_TABLE

Plots
-----

.. image:: plots/dtc_phase.png

.. image:: plots/function_gamma_tt.png
