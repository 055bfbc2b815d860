Design notes
============

Each failure we met while building the first cut, with its cause and what we changed. Figures name
the run that gave them; ``signoff sim`` runs are at one corner without mismatch samples unless stated.

Receive path
------------

gm bias loop margin
   The gm stage's self-bias loop had 49.5 degrees of margin at tt and 49.7 at ss_cold (``stab``).
   The gm output pole, its output resistance against the mixer's coupling and IF capacitors, sat
   near the loop crossover. We raised the bias resistor from 50 to about 150 kohm and the input
   capacitor from 1 to 2 pF, and put 0.15 pF across the resistor as a zero. The margin is now 92 to
   111 degrees over the five corners.

TIA gain
   The first TIA gave only 130 mV of I at |Gamma| 0.7 at tt, with R_f of 4.75 kohm and 10.5 dB of
   loop gain. We raised R_f to about 12 kohm, cut C_f to 0.49 pF so that tau stays near 5.9 ns, and
   lengthened the inverter to 0.5 um, which gives 15.8 dB of loop gain at ss_cold.

Refnet loss at the cold corners
   S_ANT lost 4.7 dB at ss_cold and ff_cold in the refnet AC run. The kit's isolated-well diode
   model pulled the S_ANT body to -7.9 V at -40 C. We removed the isolated-well instances, so the
   switch bodies are fed through rppd and their deep n-well junctions are not modelled in the
   schematic.

Search logic and its co-simulation
----------------------------------

Merged outputs in the synthesised netlist
   Yosys joined en_rx to en_dtc and en_pd to en_comp, and ``write_spice`` wrote the joins as 0 V
   sources. We split them with ``insbuf`` into kit buffers. ``write_spice`` also leaves the
   supplies off the cells, so the synthesis script reads each cell's pin order from the kit's
   SPICE and ties VDD and VSS to every instance.

Unknown-output check in Icarus
   ``$isunknown`` returned true on outputs that were all known in Icarus 13. The logic test checks
   the reduction XOR against ``1'bx`` instead.

d_cosim path
   The co-simulation first ran with no ports ("co-simulator input counts 4/0"), because the Icarus
   image path held an unsubstituted ``$ROOT`` in the included wrapper. Benches that write their own
   decks now substitute the path in the wrapper text as well.

Phasor budget
   The first phasor model showed 0.74 degrees of error on a perfectly balanced bridge, where the
   answer is zero. The sampled square LO had samples exactly on its zero crossings. The model now
   mixes the fundamental and third harmonic exactly, checked against a 36,000-point sampled mixer.

Refnet switch gates against the CAL step
   In the first detection run at tt (a scratch run of the detect procedure at a preset code), the
   step from CAL to the antenna took 36 ns to settle within 1% of the reference, most of the
   40 ns row. S_ANT's two 800 um devices carry about 2 pF of gate each, charged through 5 kohm and
   a 1 um NAND, so the switch closed with a time constant of 10 to 20 ns. A gate resistor only
   needs to be large against the gate's own reactance at 2.4 GHz (about 33 ohm), so we cut it to
   2 kohm (6 kohm for S_CAL and the shunt) and made the drivers four times wider. The RF current
   in the smaller resistors costs loss: S_ANT now loses 0.33 to 0.36 dB over the corners
   (0.22 dB before), inside the 0.5 dB budget. The large-signal refnet check still holds, at
   0.46% at ff_hot and 0.39% at ss_cold.

Settling judged on the LO-period average
   The TIA outputs carry about 5 mV peak to peak of 2.4 GHz ripple at tt, more than the 1.6 mV
   band (1% of the CAL reference), so a raw settling measure never ended. The readout averages
   whole LO periods, so settling is now judged on the one-period sliding average of I and Q.

Start of the detection states
   The gm and TIA bias nodes drift for about 300 ns after enable at tt (the gm bias loop has a
   150 kohm, 2 pF time constant), which moved the zero capture. The detection states now begin
   500 ns after enable, above the worst start-up figure (424 ns at ss_cold).
