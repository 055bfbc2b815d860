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

TIA settling into 0.5 pF
   With C_f at 0.49 pF, a TIA loaded with 0.5 pF never settled within the 50 ns states at ss_hot,
   where the time constant was about 9.4 ns and the loop gain only 11 dB, and took 32 to 34 ns at
   tt. The time constant is R_f C_f plus about 3 ns from the loop, so we cut C_f to 0.15 pF. A
   scratch deck of the receive path with an ideal LO and the detection states, scored by
   ``detection.measure``, settles in 29.8 ns at ss_hot, and the loop keeps at least 74.8 degrees
   of margin with the load. Halving the mixer's 2 pF IF capacitors changed the settling by less
   than 1 ns, so the mixer is unchanged.

Receive-path power
   At tt the four TIAs drew 452.6 uW and the gm 452.3 uW, both over their 0.45 mW shares. We
   narrowed the TIA inverter by 5% and the gm PMOS by 3% (430 and 434 uW).

gm I/Q mismatch
   In a block Monte-Carlo (100 instances a corner, each with its own mismatch draw), the gm halves
   set the I/Q mismatch rather than the TIAs: the 0.26 um NMOS gave 0.67% of gain sigma at
   ff_cold and 0.47 degrees of phase at ss_cold. At 6.6/0.52 um it gives 0.50% and 0.30 degrees
   at the same power, with the third harmonic and mixer conduction unchanged. With these terms
   at 3 sigma and the plan's other terms at their budget, the phasor model's magnitude sum at the
   worst rppd corner is 0.088, under the 0.09 that RV-18 asks, by a small margin. This is an
   estimate from block figures, not a detect run with samples at that corner.

Refnet loss at the cold corners
   S_ANT lost 4.7 dB at ss_cold and ff_cold in the refnet AC run. The kit's isolated-well diode
   model pulled the S_ANT body to -7.9 V at -40 C. We removed the isolated-well instances and fed
   the switch bodies through rppd, which left the well junctions out of the schematic.

Refnet well junctions
   Without its well junctions the refnet schematic was missing about 470 fF of p-well to deep
   n-well capacitance on each S_ANT device, which moves Gamma_cal (RV-8). The junctions are now
   plain capacitors (0.97 fF per square micron of p-well, 0.07 fF per square micron of deep
   n-well to substrate), with each deep n-well fed from VDD through 39 kohm of rppd, 25 times the
   junction's reactance for S_ANT, so that the small junction sits in series. Both junctions are
   reverse biased, so their zero-bias value is the largest they take, and the kit's diode model
   is not used because of the failure above. At tt Gamma_cal moved from 0.471 at -17.2 degrees
   to 0.475 at -21.6 degrees, and S_ANT now loses 0.34 to 0.38 dB over the corners
   (``python -m decal.refnet_ac --corner C``). The readout's data were regenerated, and a test
   reruns the script and compares it with them.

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

Short EN pulses
   The enables followed the raw EN, but the sequence saw EN only through its two-flop
   synchroniser. A low pulse shorter than two clocks switched the DTC and phase detector off and
   on unseen, so the next bit was decided on a disturbed pd, and a 40 ns pulse after DONE gave a
   false DONE for a clock and then a CODE that moved (RV-17). EN low (or RST_N) now clears both
   synchroniser flops asynchronously, and the synchroniser's output is the asynchronous reset of
   the whole sequence, released on the second clock edge after EN rises. Any low pulse therefore
   clears DONE and CODE and restarts the search from the MSB. The Icarus test drops EN for 20 ns
   inside a bit and for 40 ns and 2 ns after DONE, and checks each restart, that DONE follows
   eight strobes of one search and that CODE moves only after a strobe (57 checks pass). Note
   that Icarus treats the clear as an edge, so a reset asserted while EN is already low takes
   effect at the next clock edge, and the test reads the reset state after one.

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

DTC
---

The DTC has to cover a quarter period (104 ps) at ff_cold and still pass the 2.4 GHz clock at
the slow corners, where the same bank adds two to three times as much delay. Four attempts are
recorded here. None passes the dtc rows at every corner yet, and the rows stand in
``signoff/pending`` with the figures below. The design in CI is still the third attempt, because
the fourth fails the fast corners and the power row, and its bench does not fit the CI time. Figures come from static-code probe runs (a scratch
deck per code, 55 fF on each LO line) or from ``signoff sim signoff/decal.toml dtc --corner C
--samples 0``, as named.

Attempt 1: eight loaded stages, each with a restoring inverter
   Driver 1.45/2.9 um, unit caps of 2.13 fF with a half and a quarter unit for the two LSBs, bits
   6 and 7 spread over two and four stages. At ff_cold (dtc bench) the range margin was 18.1
   degrees and the largest step 2.67 degrees. At tt the Q path stopped toggling from code 243,
   and at ss_hot the LO outputs were runts of 0.54 V. A loaded stage plus its restoring inverter
   is non-inverting, so every loaded node had the same edge polarity and the rise and fall
   asymmetry added up along the chain. The transmission-gate split also had a dead zone near
   mid-rail at 1.08 V.

Attempt 2: sixteen loaded stages of alternating polarity
   Neighbouring nodes carried equal slices, so the asymmetry cancelled pair by pair, and a
   one-inverter against two-inverter split replaced the transmission gate. At tt (dtc bench) the
   range margin was 90 degrees, but the largest step was 3.82 degrees (at code 127 to 128) and
   the power 3.72 mW with 133 devices. At ss_hot the chain died above code 192. Eight stages of
   the same kind swallowed pulses at ss_hot from code 128: the range there is 2.7 to 2.9 times
   ff_cold's, so each node adds about 44 ps with a time constant of 60 to 90 ps, which never
   settles within the 208 ps half period.

Attempt 3: RC stages with a series rppd
   Each inverter drives its loaded node through about 1 kohm of rppd, so that a resistor rather
   than the transistor sets part of the delay. At tt and ff_cold this works: with six stages,
   code 255 gives 155 degrees at tt and 119 at ff_cold, with 49 to 50% duty at the LO outputs.
   At the slow corners the 2 um driver (0.75 kohm at ff_cold, 1.8 kohm at ss_hot from the delay
   tables) still outweighs the poly, so rise and fall differ and a 17 fF slice shifts the duty by
   20% in two stages. The chain died from code 64 at ss_cold and ss_hot. Variants tried: eight
   and twelve stages with smaller drivers (the corner spread grew, ss_hot still failed at code
   128); a light receiver ahead of a strong driver (two inversions a stage, so the polarity no
   longer alternated and the duty drifted 2% a stage at tt); three inversions a stage with a
   2.6 kohm rppd (duty held at 50 to 51% at tt and ff_cold, but the corner spread was still 2.1,
   ss_hot failed at code 128, and the DTC drew 4.4 mW). The relation that binds is that each
   node's time constant at ss_hot is at least the slow-corner range divided by the number of
   loaded nodes, so that meeting the slow corners needs ten or more loaded nodes, or a delay that
   is far less sensitive to the corner than an inverter's.

   The first cut keeps six RC stages (the cheapest that works at tt and ff_cold). Its dtc bench
   at tt first showed steps of up to 9.1 degrees at the transitions of bits 4 and 6, because the
   bits sat on different nodes and a heavily loaded node adds less delay per farad than a light
   one. Bits 7 to 5 are now spread over all six nodes.

Attempt 4: a hand-written stage chain with plates held at a reference
   The fourth attempt follows the revised plan: one stage cell (an inverter and two unit plates
   of 4.1 fF, each with a 1 um switch and a 26 kohm rppd that holds it when off) placed 16 times
   in each chain, bit 7 on every node, bit 6 on four of the eight node pairs, bit 5 on two and
   bit 4 on one, bits 3 to 0 as coupling caps into plates with shunt caps on the last pair, and
   every plate referred to one decoupled rail at 0.26 to 0.29 V, so that a code change moves no
   plate's DC level. It is kept on the branch ``dtc-stage-chain`` and is not the design in CI.
   In static-code scratch decks (8 to 14 codes a corner, 55 fF on each LO line) it passes the
   clock at every code sampled at all five corners, with code 255 at 110.7 degrees at tt, 158.5
   at ss_cold and 166.4 at ss_hot, and sampled steps below 1.5 degrees. It fails three ways. The
   range at ff_cold reaches 61.4 degrees (71 ps) against at least 97, so the range rows and every
   calibration at the fast corners would fail. The DTC draws 4.0 to 4.15 mW at tt against its
   2.6 mW share, which would put detection power near 5 mW, over the 4 mW row. The duty cycle is
   53 to 55% at the fast corners and 64.6% at ss_cold code 255.

   The per-node rule, from the delay tables with a 1.5 um inverter and 15 fF of base load: at
   ss_hot the delay grows 2.0 ps per fF and an edge stops completing in a half period (10 to 90%
   slew beyond 0.8 of 208 ps) at 40 fF, where the delay is 107 ps against 59 ps at the base load.
   60% of that difference allows 29 ps a node at ss_hot, 31 at ss_cold and 36 at tt. The chain
   at ss_hot adds 12 ps a node at code 255 (192.6 ps over 16 nodes), well inside the rule, and
   the rule was not what bound first.

   What we met on the way. Series-stacked fractions left floating nodes between the caps, and
   the operating point failed with a singular matrix. The kit's rppd puts half its body
   capacitance on each end, so a 26 kohm hold resistor adds about 2.4 fF to its plate, and a
   unit keeps only 45 to 60% of its cap, so the fractions are weighted by their shunt caps.
   Hold lines fed from rppd dividers took about 2 ns to recover after a code change, so every
   plate now sits on the one decoupled rail. With 0.75/1.5 um and 1/2 um inverters the duty error
   grew 2 to 3% a stage at ss_hot once a node's delay reached 60 to 70 ps, and the chain stopped
   even at code 0, although the delay-table rule held; 1.5/2.75 um, where rise and fall match at
   ss_hot, holds 50 +- 1%, but P/N ratios of 1.6 and 2.0 drift in opposite directions, so this is
   a knife edge. Bit 4 sharing a pair with the fractions came out 9% weak at ss_hot (a 3.4 degree
   step at code 31 to 32), so the fractions moved to their own pair, and fraction switches of
   0.3 to 0.6 um left them at 40% of their weight at ss_cold until their width scaled with the
   plate. Node 16 driving the splitters directly collapsed the duty at ss_hot, so the output block
   starts with a stage-sized inverter.

   The dtc bench on this chain stopped at tt (code 64 moved 6.1 degrees between its last two
   periods) and at ss_hot (code 112, 9.9 degrees), each run at about 13 CPU minutes. A 16-node
   chain takes 2.5 to 3 LO periods for a code change to reach its output, so a code must be held
   five to six periods for two clean windows, about 23 CPU minutes a run at tt, and the bench
   would need more than 300 CPU minutes in CI with its samples and fault. The plan's 3 minutes a
   dtc run does not hold for a chain this long. What would close it: a duty-cycle corrector at
   the chain's input or middle, or cross-coupled pairs of chains, to remove the ss_hot stability
   limit so the inverters can shrink (power), a larger unit for the fast-corner range, and a
   dtc bench whose cost fits (the model bench's eight-code characterisation may carry the full
   linearity instead).

DTC bench
---------

The dtc bench (``benches/dtc.py``) holds the DTC at static codes with the real phase detector
and mixer on the LO lines, and reads the Q-to-I phase of each code over its last LO period. It
enters 46 codes in ascending order: codes 0 and 255, every code from 0 to 32, and both codes of
each carry into bits 5 to 7 at every base code (31, 95, 159 and 223 into bit 5, 63 and 191 into
bit 6, and 127 into bit 7). That makes 38 adjacent pairs. range_margin_deg is the nearer of code
255 above 90 degrees and code 0 below it, and step_max_deg is the largest step over the 38 pairs,
where a step backwards counts by its size. ``make dtc-sweep`` runs the same bench with all 256
codes (``--at codes=256``) at tt and ff_cold, outside CI.

Hold of each code
   A code change disturbs the chain by about the bank weight that switches, and a carry switches
   every bit below the one it sets, so the carry from 127 to 128 moves 255 codes' worth of plates
   for a net step of one code. Each code is held two LO periods, plus one period for each factor of
   four in the switched weight (the code XOR the code before), and then its two window periods. A
   step that switches the LSB alone is held four periods, the carries into bit 5 and the jumps
   between the pairs (32 to 63 and so on) seven, and the carries into bits 6 and 7 eight. Code 0
   gets twelve periods after the clock starts. The plan is 262 LO periods (109 ns). When any code's
   last two periods differ by more than 0.1 degree, the bench fails and prints no figure. Every run
   prints the largest difference as window_disagreement_deg.

   We took the rule from a scratch run of the bench's deck with sixteen periods a code at tt and
   ff_cold (under /tmp, not kept). After the carry from 127, code 128 at tt read +3.36, -6.05,
   -0.27 and -0.03 degree from its sixteenth period in its first four periods, and stayed within
   0.025 degree after that. At ff_cold it read -0.64, +0.55 and -0.05 degree, then stayed within
   0.021. Codes 32 and 64 settled in three periods, and a step of the LSB in one. The bench that
   ran before held every code three periods and compared the second with the third, so at tt it
   caught code 128 in the middle of this disturbance (5.11 degrees in the CI run of e88daef) and
   gave no figure. What remains after four periods is a creep of 0.001 to 0.003 degree a period,
   whose sign depends on the code's history. The creep goes on long after the bench has read a
   code, because the off plates float, and the step from 127 to 128 grows as they settle. The
   bench's step figures are therefore readings a few LO periods after each code change, with the
   codes entered in ascending order, and they understate the settled step; at the fast corners,
   where they meet the row, the settled step lies closer to the limit than they show.

Why these steps bound the bank
   The step from code c to c + 1 sets the lowest zero bit of c and clears every bit below it, so
   its size is that bit's weight less the weights below it, changed by how the bits that stay on
   load the same nodes (a loaded node adds less delay per farad than a light one). If bits 0 to 4
   sit on dedicated nodes that no other bit loads, a step that carries into one of them depends
   on c mod 32 alone, and the 31 steps from code 0 to 31 stand for all 248 such steps. If bits 5
   to 7 load every loaded node alike, the upper bits that are on scale every node's delay by the
   same share, and the largest steps are the carries into bits 5 to 7, where the most weight
   switches and a bit's error against the bits below it is largest (the first cut's MSB of 30
   units against 31.75). There are only seven such carries, and the bench measures all of them.

Where the present netlist departs
   The Q bank of the third attempt (``spice/dtc.spice``) places its unit plates (2.13 fF) on the
   six stage nodes as below. Bits 1 and 0 are the series fractions of a half and a quarter unit.

   ===  ===  ===  ===  ===  ===  ===  =====
   bit  qn1  qn2  qn3  qn4  qn5  qn6  units
   ===  ===  ===  ===  ===  ===  ===  =====
   7    5    5    5    5    5    5    30
   6    3    3    3    3    2    2    16
   5    2    2    1    1    1    1    8
   4              1    1    1    1    4
   3    1    1                        2
   2                        1         1
   1                             1/2  1/2
   0                             1/4  1/4
   ===  ===  ===  ===  ===  ===  ===  =====

   It departs from both assumptions. No node is dedicated to the low bits, because every node
   also carries five units of bit 7 and one to three units of bits 5 and 6. Only bit 7 loads every
   node alike, while bits 6 and 5 load qn1 and qn2 more than qn5 and qn6. A low-bit carry that
   moves load between those nodes (into bit 3, from qn5 and qn6 onto qn1 and qn2) therefore
   changes with the upper code, and for this netlist the bench does not bound the 217 low-bit
   steps above code 32. The carries into bits 5 to 7 are not affected, since all seven are
   measured. A bank that keeps this bench needs bits 0 to 4 on nodes of their own and bits 5 to
   7 spread evenly, or else the bench needs the carries into bits 3 and 4 at the upper codes too.

Runs on the third attempt
   The bench ran at tt, ff_cold and ff_hot, and ``make dtc-sweep`` at tt and ff_cold, on
   2026-12-21 (``signoff sim`` with ``--samples 0``, folders build/signoff/dtc-tt, dtc-ff_cold,
   dtc-ff_hot and dtc-sweep). CPU is the user and system time of each ngspice process, while
   other benches shared the machine (a load average of about eight on eight cores).

   ===========  =======  ============  ============  ======================  =======
   run          corner   disagreement  range margin  largest step            CPU
                         (deg)         (deg)         (deg)                   (min)
   ===========  =======  ============  ============  ======================  =======
   dtc-tt       tt       0.0038        53.81         3.149 back, 127 to 128  1.79
   dtc-ff_cold  ff_cold  0.0016        15.88         2.543 back, 127 to 128  2.06
   dtc-ff_hot   ff_hot   0.0045        15.93         2.438 back, 127 to 128  2.04
   dtc-sweep    tt       0.024         54.01         3.105 back, 127 to 128  9.58
   dtc-sweep    ff_cold  0.0027        16.00         2.512 back, 127 to 128  9.46
   ===========  =======  ============  ============  ======================  =======

   Every run gives figures, each read a few LO periods after its code change (Hold of each code,
   above). The range rows are met, and the step row misses at tt by the backward MSB step of the
   first cut (RV-2 of the design review). The chain also passes no clock at code 255 at typical
   process, 1.08 V and -40 C, a corner that the specification covers but that no locked corner runs
   (a held-code run outside the benches); the search there settles far below code 255 and never
   visits it, so the search and the detection rows are not touched, only the DTC's own rows that
   read code 255. The sweep finds no other backward step, and its largest step is the same carry.
   Next at tt come the carry into bit 6 (1.03 degrees) and low-bit steps of at most 0.82 degree.
   Above code 32 a low-bit step differs from the same step below code 32 by up to 0.45 degree at tt
   (231 to 232 reads 0.05 degree, 7 to 8 reads 0.50) and by up to 0.14 at ff_cold. That is the
   shared nodes at work. Here no low-bit step above code 32 is larger than the largest below it
   (0.79 against 0.82 degree at tt, 0.57 against 0.59 at ff_cold), so the bench's largest step is
   the sweep's within 0.05 degree, but nothing in this bank guarantees it.

   The same code reads up to 0.20 degree apart in the bench and in the sweep at tt (code 255, and
   0.12 at ff_cold), and the same step up to 0.11 degree apart (191 to 192), because each code is
   entered from another code at another time. We take this for the off plates, which float and
   so keep some memory of the codes before.

   The bit-swap fault (``tests/faults/dtc_bank_bits_swapped.patch``, applied to a copy) read a
   backward step of 7.08 degrees at 15 to 16 at ff_cold, where the unchanged bank reads 2.54,
   so the step row catches it there (``signoff sim`` dtc at ff_cold in the copy, 2.05 CPU
   minutes).

Phase detector and comparator
-----------------------------

Phase detector output swing
   The first XOR/XNOR never reached full swing at 4.8 GHz with kit-buffer LO edges: at tt its
   output swung 0.63 to 1.13 V around 0.95 V, which starved the comparator's PMOS input pair, and
   its effective settling time constant was about 10 ns instead of 3 ns (``python -m decal.blocks
   pd_settle``). Three-high stacks (with the enable header and footer) drove an output node with
   eight drains. Each LO line now drives a local NAND2 with the enable, and the XOR and XNOR
   gates take these sharp local lines in two-high stacks. The offset at 90 degrees is 0.12
   degrees at tt, the ripple 0.008 degrees, and the residue 94 ns after a 90 degree jump 0.004
   degrees.

Comparator hysteresis
   With the NOR SR latch directly on the StrongARM outputs, +1 mV after a -1 mV decision still
   read 0 at tt: the latch loaded the two outputs unequally and favoured the previous decision.
   Matched output inverters now sit between the StrongARM and a NAND SR latch, and both signs
   decide correctly at tt and ss_cold (``python -m decal.blocks comp_decide``).

Comparator speed
   With a 4/0.5 um input pair the decision took 4.33 ns at ss_cold, close to the 5 ns budget. An
   8/0.25 um pair of the same area (so the same threshold mismatch) decides in 3.13 ns.

Phase detector settling within a bit
   We first kept the two-clock bit with STROBE rising 1.5 clocks (47 ns) after the code, and cut
   the ladder to 9.2 kohm and 0.25 pF with a 37 kohm second section. At ss_hot the outputs then
   sat at 0.91 V of 1.08 V at 90 degrees and settled with about 12 ns instead of 5 ns, and the
   residue 47 ns after the 145 degree step was 2.8 degrees (a scratch copy of ``pd_settle`` at
   ss_hot). The 0.5 um NMOS stacks of the XOR gates could not pull the 4.8 GHz pulses down, and
   their output resistance added to the small first resistor. With 1 um NMOS stacks the outputs
   sat near 0.36 V at ss_hot and settled as the ladder predicts, but the ripple at ff_cold was then
   0.089 degrees against 0.05. A bit now lasts three clocks, with STROBE 2.5 clocks after the code,
   and both resistors are 1.7 times larger (20 and 56 kohm). DONE comes 0.95 us after EN, because
   the wait after EN is four clocks instead of eight. With the 1.5/0.2 um XOR devices of the next
   note the outputs sit at 0.19 to 0.25 V, which suits the comparator's PMOS pair.

   ======== ============ ========== ========== ============ ===========
   corner   residue deg  ripple deg offset deg slope mV/deg LO load fF
   ======== ============ ========== ========== ============ ===========
   ss_hot   0.0052       0.0053     0.021      15.3         24.0
   tt       0.0007       0.011      0.002      13.1         25.9
   ff_cold  0.00003      0.021      0.068      15.2         27.3
   ======== ============ ========== ========== ============ ===========

   The residue is taken at STROBE, 78 ns after a step from 0 to 145 degrees, and the ripple over
   72 periods starting 90 ns after the step to 90 degrees. The first ripple window began 70 ns
   after that step and read 0.044 degrees at ss_hot, most of it the tail of the step rather than
   ripple (``python -m decal.blocks pd_settle --corner C``).

Bit lengths of the search
   With three clocks for every bit the search ended 0.94 us after EN, which set the length of
   the whole-circuit and power-down runs. Only the early bits follow large code steps, so each
   bit now gets the clocks that its own step needs. The MSB trial goes out with the enables, and
   the search waits one clock instead of four before its first bit. Bits 7 to 4 last three
   clocks (STROBE 2.5 clocks after the code) and bits 3 to 0 two clocks (STROBE 1.5 clocks
   after it). DONE now rises 21 clocks after the blocks power up, 0.72 us after EN in the
   whole-circuit deck, where the first try of two long bits ended at 0.69 us.

   ``benches/blocks/pd_settle.sp`` now follows the search's steps at ss_hot with the MSB trial at
   145 degrees (1.13 degrees a code). The pd and its LO are enabled at that phase and read
   3.5 clocks later, then Q steps 72.5 degrees (bit 6, the largest step of a three-clock bit) and
   is read 2.5 clocks later, then 9.06 degrees onto 90 (bit 3, the largest step of a two-clock
   bit) and is read 1.5 clocks later. The residue is the difference from the settled output, in
   degrees (``python -m decal.blocks pd_settle --corner C``, 2026-12-21).

   ======== ========== =========== ============ ========== ==========
   corner   MSB deg    bit 6 deg   bit 3 deg    ripple deg offset deg
   ======== ========== =========== ============ ========== ==========
   ss_hot   0.0003     0.080       0.041        0.0047     0.067
   ff_cold  0.0003     0.00006     0.0013       0.021      0.077
   ======== ========== =========== ============ ========== ==========

   Each figure is within its 0.1 degree residue and 0.05 degree ripple. The first try gave bit 5
   two clocks as well. Its 36.25 degree step then left 0.258 degrees at STROBE at ss_hot, so
   bits 5 and 4 keep three clocks. The bit-6 figure is close to the limit. It comes from a
   step twice the size that the planned DTC makes there (about 0.56 degrees a code at ss_hot).
   The falling step settles slower than the rising step from in phase did (that 145 degree
   step left 0.005 degrees after 2.5 clocks), which we have not traced. A ladder with a slow time constant
   of at most 6 ns at ss_hot would let every bit take two clocks and end near 0.66 us. The pd
   is drawn and trimmed from its extracted netlist, so the ladder was not redrawn here.

   The shorter strobe moved the iqcal run at tt (``signoff sim`` iqcal at tt on
   2026-12-21, and the CI run of 5ec3272). Code 150, the gates' own code, entered
   from 148 now reads +0.12 mV at the comparator after 1.5 clocks, where it read -0.16 mV after
   2.5 clocks, while the half-range jump into it still reads -0.52 mV, so the two decide
   differently and the nominal flip count at tt is three. The difference is the slow drift of the
   third DTC's floating plates after bit 7 switches (note Half-range jump in the IQ calibration),
   about 0.04 degree. All eight mismatch samples still flip exactly once.

Phase detector offset under mismatch
   Our first Monte-Carlo deck drove the four LO lines through kit buffers and took the true phase
   from LOI and LOQ alone. It read about 1 degree of pd offset in single samples, but most of it
   was the buffers' own skew between LOI and LOIB, which the pd averages and the reference did
   not see. With ideal LO edges, eight samples at tt gave 6.2 mV of sigma (0.37 degrees at
   16.7 mV per degree) with 4 um taps and 1/0.13 um XOR devices. Wider devices (6 um taps, 2 um
   XOR devices) left the three largest samples where they were (10.3, -8.6 and 10.7 mV against
   10.5, -6.7 and 10.4 mV), because the kit draws 2 nm of length mismatch for every device
   whatever its width, which is 1.5% of a 0.13 um gate. XOR devices of 1.5/0.2 um cut the same
   three samples to 5.6, -2.5 and 6.7 mV, and all eight samples now give 3.8 mV of sigma, or
   0.29 degrees at 13.1 mV per degree. The 6 um taps load each LO line with 24 to 27 fF, against
   8.7 fF in the first cut, and the pd draws 0.65 mA at tt while it is on.

Comparator input pair
   A 16/0.35 um input pair took 1.83 mV of offset sigma (20 samples at tt, 0.6 V common mode,
   against 2.54 mV for the first cut's 8/0.25 um pair), but decided in 5.73 ns at ss_cold with
   inputs at VDD/2, where the PMOS pair sits below threshold (``comp_decide``). A larger tail and
   latch made it slower still, because they add capacitance to the nodes that the pair charges.
   The pair is now 12/0.25 um with a 6 um tail and 2 um strobe gating, which decides in 4.87 ns
   at ss_cold with 2.20 mV of sigma (10 samples), 0.17 degrees at the pd's slope at tt. The
   latch and its 0.13 um devices hold the rest, so a larger pair buys little. The samples were
   taken at 0.6 V of common mode, and the pd now delivers about 0.25 V at tt.

Layout
------

The phase detector is drawn by ``layout/draw.py`` from the kit's PCells, with the schematic's
devices and sizes read from ``spice/pd.spice``, an NMOS row and a PMOS row on a 3.0 um column
pitch, a Metal3 channel between them and the ladder to the right. ``make layout`` and ``make
drawn`` build it and run its own analog configuration (``signoff/drawn/pd.toml``, also run by
``make test``): 0 DRC errors, an LVS match and its offset row met at all five corners (SIGNOFF
PASS, ``make drawn`` on commit 4ff64ab).

Shorts between the rows
   The two rows share pin columns, so Metal2 risers from both sides overlapped and li was
   shorted to gi (LVS counted 23 devices and 32 nets against 24 and 37). Risers now come up on
   Metal2 from below and down on Metal4 from above, with the tracks on Metal3.

MIM top-plate tabs
   The TopMetal1 tab ended where the plate's own TopMetal1 ends, which left slivers under the
   1.64 um minimum width (four TM1.a errors). The tab is now centred on the plate.

Ideal wire capacitors against LVS
   LVS refuses the schematic's estimated wire capacitors, which cannot be drawn. ``make layout``
   writes a copy of the schematic without them for the drawn configuration, until the schematic
   drops them.

Offset of the routed cell
   The first routed cut had 13 mV of offset at tt against about 1 mV on the schematic: with the
   tracks in the order li, lq, yx, yn, lqb, lib, li coupled into lq but not into lqb. Grounded
   shield tracks between those six nets, the same span for matched nets and a column pitch cut
   from 2.8 to 2.4 um brought it to 1.7 mV (0.175 degrees) at tt, but the slow corners still read
   0.49 degrees at ss_cold and 0.41 at ss_hot against the 0.3 degree row.

   The load of the local lines was not the cause. In the extracted netlist at ss_cold, replacing
   each local line's capacitance by one capacitor to vss gave 0.13 to 0.16 degrees whether it was
   2, 10 or 36 fF, and moving only the coupling between the local lines to vss gave 0.16. The
   gate risers of neighbouring columns faced each other over a length set by the track order,
   28.8 um for the XOR partners (li and lq, lib and lqb) against 19.2 um for the XNOR partners,
   so the XOR gates saw more of their partner's edge. After that, a difference in total
   capacitance between the I and the Q lines moved the offset by about 0.25 degrees a fF.

   The cell now has grounded risers between every pair of columns across the local-line tracks
   (Metal2 from the NMOS row, Metal4 from the PMOS row), on a 3.0 um pitch, and each matched
   track runs on past the common end by a trim stub set from the extracted netlist, so that yx
   equals yn and li and lib end 0.3 fF below lq and lqb. Coupling between partners fell from
   about 1.0 and 0.75 fF to 0.45 fF for both, while each local line grew from 36 to 43 fF. The
   stubs must be set again after any change to the rows or the channel. A cell whose four local
   lines have the same neighbours and riser lengths by construction would not need them.

   ===========  ==================  =================  ===============
   corner       first cut, gear 10  stubs, gear 10 ps  stubs, trap 10 ps
   ===========  ==================  =================  ===============
   tt           0.175               0.090              0.038
   ss_cold      0.490               0.107              0.047
   ss_hot       0.412               0.036              0.020
   ff_cold      0.099               0.198              0.079
   ff_hot       0.093               0.162              0.053
   ===========  ==================  =================  ===============

   Offsets in degrees from ``make drawn``. The pd_offset bench now integrates with trap, because
   gear at 10 ps put up to 0.15 degree of its own into the figure (gear at 5 ps read 0.013 to
   0.054 degrees on the final cell, in scratch runs). The cell is 8783 square microns with 397 fF
   of extracted wiring. Its analog configuration runs in CI, and the planted fault (a missing via
   on loqb) is caught by LVS there. The main configuration still simulates the pd's schematic
   with its estimated wire loads, so the extracted cell is not yet what the benches see.

Bench cost
----------

Run time of the transistor benches
   The whole top with the LO running cost 2.5 s of CPU per simulated nanosecond with gear and
   reltol 1e-4, so the whole-circuit run would have taken over an hour at each corner. The
   signoff runs now use gear with reltol 1e-3, three times faster, with IQ phases within 0.1 ps of
   the tighter setting in a 20 ns comparison. Bench controls other than CLK come from sources
   behind 200 ohm instead of kit buffers, and in the detect bench the LO starts 100 ns before
   the zero capture, so the bias settles in few timepoints.

Maximum time step
   ngspice caps the step at the print step when no maximum is given, so ``tran 2p`` in the IQ
   phase runs forced 500 points per nanosecond, and ``tran 50p`` in the logic power run forced
   34,000 points on 1,200 standard-cell transistors (16 minutes). Every transient now names its
   maximum step.

   The dtc bench keeps its 5 ps maximum step, which sets its cost. Over the first 24 codes of
   its sweep at tt (the DTC of this change, with the real pd and mixer on the LO lines), a 10 ps
   maximum step moved the phases by up to 0.62 degrees and 20 ps by 1.50 degrees against a run
   at reltol 1e-4, while 5 ps stayed within 0.006 degrees. trtol 1 with no forced step was as
   slow as 5 ps and 0.14 degrees off. The IQ phase runs of the iqcal bench now use 5 ps too
   (they used 10 ps). In the same comparison, the real phase detector and mixer on the LO lines
   cost 38% more CPU than lumped capacitors; a disabled phase detector saved only 4%.

Integrator error in the phase detector's output
   The pd output is the difference of two ladders that average XOR pulses, so an error of a
   fraction of a picosecond in the edges that the integrator places reads as offset. We took
   100 ns of the iqcal decision deck of the CI run of 9c672e0 (code 149 entered from 150) and
   compared vxn - vx at its end with the one integrator setting that every other converged to
   (gear at a 2 ps maximum step and reltol 1e-4). Scratch runs under /tmp, CPU from the kernel:

   ==========================  ==============  ===================  ==========
   integration, maximum step   error at tt mV  error at ff_cold mV  CPU at tt s
   ==========================  ==============  ===================  ==========
   gear, 50 ps (as in CI)      +19.4           +14.5                67
   gear, 10 ps                 +7.6                                 82
   gear, 5 ps                  +1.2                                 137
   trap, 50 ps                 -13.1                                59
   trap, 20 ps                 -2.3                                 62
   trap, 15 ps                 +1.0            -1.4                 71
   trap, 12 ps                 -0.2                                 75
   trap, 10 ps                 +0.1            +0.7                 99
   ==========================  ==============  ===================  ==========

   One code is about 7 mV at tt, so the decision runs in CI had read the comparator's crossing
   almost three codes high. That is the systematic part of the large offsets under mismatch
   (Comparator decision against the mixer gates under mismatch): every sample settled above the
   gates' code, by three or four codes where the second window was needed. Looser vntol and
   abstol made the error larger, and trtol 1 with trap at 50 ps was right but no cheaper than
   10 ps. The decision runs now use trap at 12 ps. The IQ phase runs use it too, because trap
   at 10 ps read within 0.01 degree of gear at 1 ps around 90 degrees, where gear at 5 ps was
   0.18 degree off, and the dtc sweep uses trap at 10 ps, which read the same per-code phases
   as gear at 5 ps within 0.2 degree for 267 s of CPU against 590 s at tt.

   The detection decks (detect and the whole-circuit run) moved from gear at 25 ps to trap at
   12 ps as well. Rerun from the detect deck of that CI run at tt (code 152), the four loads read
   1.532 degrees and 0.0144 of worst error with trap at 12 ps, 1.494 and 0.0141 with trap at 4 ps
   and reltol 1e-4, and 1.772 and 0.0140 with gear at 25 ps as in CI. Trap took 390 s of CPU
   against 480 s.

   The first iqcal run at tt with trap at 10 ps (``signoff sim`` iqcal at tt,
   build/signoff/iqcal-trap) found the crossing at the gates' own code 150, where vxn - vx read
   0.08 mV when entered from 148 and -0.51 mV after the half-range jump, so the two decided
   differently and the flip count was three. At 12 ps, the setting kept, the same code read -0.16
   and -0.71 mV, both decided 0, and the run settled at 149 with one flip and 0.854 degree of IQ
   phase error (build/signoff/iqcal-mc-trap). Over the last 45 ns before STROBE the pd difference
   still drifts by 0.3 to 0.4 mV towards an end value that depends on the code the slot came
   from, far slower than the pd's 6 ns pole, so the LO itself is still moving after bit 7
   switches. This is the floating plates of the third DTC (DTC, attempt 3; RV-20): a jump that
   switches bit 7 leaves the phase about 0.05 degree off for longer than a bit, and the flip count
   can read three whenever the crossing lies that close to a code. In the eight mismatch samples
   of that run, sample 3 read codes 150 and 151 about 2 mV apart in its two windows, for the same
   reason.

   The detection decks (detect and the whole-circuit run) moved from gear at 25 ps to trap at
   12 ps as well. Rerun from the detect deck of that CI run at tt (code 152), the four loads read
   1.532 degrees and 0.0144 of worst error with trap at 12 ps, 1.494 and 0.0141 with trap at 4 ps
   and reltol 1e-4, and 1.772 and 0.0140 with gear at 25 ps as in CI. Trap took 390 s of CPU
   against 480 s.

   The first iqcal run at tt with trap (``signoff sim`` iqcal at tt, build/signoff/iqcal-trap)
   found the crossing at the gates' own code 150, with vxn - vx at 0.08 mV there when entered
   from 148, and settled there with 0.23 degree of IQ phase error. The half-range jump into code
   150 read -0.51 mV and decided the other way, so the row's flip count is three. Over the last
   45 ns before STROBE the pd difference still drifts by about 0.3 mV in the search slot and
   0.4 mV after the jump, each towards its own end value, far slower than the pd's 6 ns pole, so
   the LO itself is still moving after bit 7 switches. This is the floating plates of the
   third DTC (DTC, attempt 3; RV-20): a jump that switches bit 7 leaves the phase 0.05 degree
   off for longer than a bit. The flip rows wait on the DTC with the dtc rows.

Power-down measurement window
   The first power-down run at ff_hot read 29.9 uA with CLK held 50 ns after EN fell and 4.4 uA
   with CLK running 130 ns later: the held window still held the blocks' discharge. Both windows
   now start at least 200 ns after EN falls, and a second held window shows whether the current
   has settled.

Half-range jump in the IQ calibration
   In the iqcal run at tt (``signoff sim signoff/decal.toml iqcal --corner tt --samples 0``) the
   five preset codes decide 1, 1, 1, 0, 0 for codes 125 to 129, one flip between the settled
   code 127 (89.05 degrees at the mixer gates) and 128. Code 127 entered from 255, the half-range
   jump, decides 0 with vxn - vx at -1.4 mV, where the same code entered from 126 gives
   +12.3 mV: the loop is still about 0.5 degrees from settled 94 ns after the jump, against the
   0.1 degree the plan allows, so the row counts three flips. The phase detector itself settles
   to 0.004 degrees in its block bench, so we suspect the DTC bank: when bit 7 turns off, its
   plates float, and an off NMOS switch conducts whenever its plate swings below ground, until
   the plate has pumped up. A weak pull-up on each plate, gated off with its switch, would hold
   the off plates above ground. It is not built yet, because every DTC change reruns the
   80-minute whole-circuit bench.

   With the new ladder (slow pole 6.5 ns at tt) and three-clock bits, code 151 entered from 23,
   the half-range jump, reads 12.73 mV where the same code entered from its search predecessor
   reads 13.73 mV, and both decide 1 (``signoff sim`` iqcal at tt, build/signoff/me-iqcal). The
   third DTC attempt's floating plates remain, and its code 128 still moves 5.07 degrees between
   two periods in the dtc bench.

Order of the sign-off runs
   signoff hands its runs to as many workers as there are cores, in the order of the locked
   rows, so the 80-minute whole-circuit run came about thirtieth, behind the IQ calibration and
   detection samples, and would have ended past the two hours that CI allows. For a while
   ``make test`` ran ``signoff run -j 40``, so that every run started at once and the machine
   shared its cores among them, and the whole-circuit run raised its own priority. Forty runs on
   eight cores raised each run's CPU time (a dtc run took 6.2 CPU minutes there and 4.5 alone)
   and kept CI within minutes of its two hours. The detect bench runs the logic's power only at
   nominal tt, where its row binds, and not in the mismatch samples.

One job a core
   The locked limits now list the whole-circuit rows first, and the every-corner detection rows
   read the whole-circuit run, so the detect bench runs at tt alone (its nominal run and its four
   samples). ``make test`` gives ``signoff run`` as many jobs as the machine has cores
   (``nproc``), and no bench changes its own priority. The five whole-circuit runs, the longest,
   start first. The drawn pd's configuration runs beside the main one on two more workers,
   because its runs are short and would otherwise wait behind the main configuration's planted
   faults, which signoff runs after every row. The power-down bench, which the planted
   clock-gate fault reruns after everything else, starts its PA 20 ns before the first window
   instead of at the fall of EN, which halves its 2.4 GHz span.

Cost of the CI run after the shorter search
   The CI run of commit 5ec3272 (2026-12-21, eight jobs on eight cores) took 4140 s in its spec
   check against 4939 s for e88daef (forty jobs), and its ngspice runs used 473.9 CPU minutes
   before the planted faults against 595.5. Run by run, in CPU minutes:

   ==========  ======================  ======================  ====================================
   bench       e88daef (runs, total)   5ec3272 (runs, total)   what changed
   ==========  ======================  ======================  ====================================
   function    5, 194.1                5, 180.3                search 0.72 us, 20-period windows
   iqcal       13, 187.2               13, 160.5               two-clock bits for bits 3 to 0
   detect      9, 138.2                5, 82.4                 tt alone, logic power window cut
   dtc         9, 56.4                 9, 18.8                 46 codes held by switched weight
   pdown       1, 17.6                 1, 21.3                 routed netlist with its clock tree
   startup     5, 1.9                  5, 1.8
   stab        5, 0.1                  5, 0.1
   pd_offset   5, about 4              5, 5.2                  drawn pd, beside the main run
   ==========  ======================  ======================  ====================================

   With the planted faults (the power-down rerun 19.8, the dtc reruns 8.8) the run used 498.9
   CPU minutes against 643.1, and ``.ci/run`` took 93.5 minutes of wall time against 103.

   Each run now has a core of its own, and the whole-circuit runs still took 33.8 to 37.9 CPU
   minutes, against 30.7 for the same deck at tt on a machine with spare cores. The
   dtc bench saved the most, and dropping detect at four corners saved more than the shorter
   search did. The wall time did not fall with the CPU. The power-down run (21.3 CPU minutes)
   comes after the IQ and detection rows in the locked order, so it started 53 minutes into the
   spec check and ended it, and the planted clock-gate fault reruns it after the spec check,
   with most cores idle. A power-down run of a few CPU minutes would take about 35 minutes off
   the CI. The CI's power-down deck stopped at 1.01 us, where the PA starts, took 6.4 CPU
   minutes and 3,181 timepoints with a core to itself (scratch run under /tmp, 2026-12-21),
   against 21.3 minutes and 12,541 timepoints for the whole deck in CI. So about 70% of the
   run goes to its last 144 ns, with the 0 dBm PA and, for the last 62 ns, the 2.4 GHz clock
   running, and that is where a cheaper power-down run must be found.

   The later CI runs of e5f0036, 798e174 and 4d9cdee, on the same circuits and benches, gave the
   same table as that of 5ec3272 row for row; their wall times and CPU, which spread with the
   machine from inside the plan to over it, are in the README (Results).

DTC steps under mismatch (open)
   In the CI run's four mismatch samples at tt, the largest step of the dtc sweep is 3.25 to
   3.42 degrees, each a backward step of the same size at the MSB transition (code 127 to 128).
   The nominal run at tt in the CI run of 004899c reads 3.40 degrees, the same backward step,
   so it is built into the bank rather than caused by
   mismatch: bit 7's 30 units do not match bits 0 to 6, which load the nodes unevenly (RV-2 of
   the review of the first circuit). This note gave 2.02 degrees without mismatch before, from a
   run that we could not trace to the present netlist. The range margin holds at 47.8 to 57.0
   degrees. Exact binary weights with one profile along the chain for every bit, or the upper
   bits as equal thermometer-coded slices, would remove the step.

Comparator decision against the mixer gates under mismatch
   In the CI run's eight mismatch samples at tt, the IQ phase error at the settled code is 0.19
   to 1.17 degrees, but in three samples the comparator decides alike at all five codes around
   the code nearest 90 degrees at the mixer gates, so iq_flip reads 0 there. The phase detector
   and comparator then settle more than two codes (about 1.2 degrees) away from the gates' 90
   degrees: the pd taps and the mixer gates see the LO through different loads, and their
   mismatch adds to the comparator's offset. The window of five codes is the row's, so the
   offset itself has to shrink (matched LO taps, a larger comparator input pair).

   The block Monte-Carlo runs put the pd's own offset at 0.29 degrees sigma and the comparator's
   at 0.17 degrees, 1.0 degree at 3 sigma together (root sum of squares), so they explain only
   part of a two-code miss, and the margin to 1.2 degrees is small. No iqcal run with samples has been made on them yet. The pd averages LOI
   with LOIB and LOQ with LOQB, while the bench takes the gates' phase from gi and gq alone, so a
   skew between the DTC's complementary outputs also moves the crossing away from the gates. Kit
   buffers alone gave about 1 degree of it in our first Monte-Carlo deck.

   With the larger comparator pair, the new ladder and the window that moves onto the
   comparator's own crossing, all eight samples at tt flip exactly once (``signoff sim`` iqcal at
   tt with 8 samples, build/signoff/me-iqcal-mc). Four samples settle one code from the gates'
   code with 0.33 to 0.78 degrees of IQ phase error, and four needed a second window and settle
   three or four codes above it, with 1.77 to 2.49 degrees. All the large offsets have the same
   sign, and the nominal run settles one code above too, so part of it is systematic rather than
   random. Most of it was the integrator: gear at a 50 ps step read the pd output almost three
   codes high (Bench cost, Integrator error in the phase detector's output). Rerun with trap at
   12 ps (``signoff sim`` iqcal at tt with 8 samples, build/signoff/iqcal-mc-trap), every sample
   flips exactly once, six settle within one code of the gates' code with 0.003 to 0.803 degree
   of IQ phase error, and two needed a second window: sample 3 settled two codes above with 1.400
   degrees and sample 6 four codes below with 1.835. The offsets now fall on both sides.

Code search window at ff_cold
   The detect bench at ff_cold stopped in its code search with "window is shorter than one
   period": the last LO period before each code step was cut from the simulator's own
   timepoints, which are sparse at ff_cold, so the slice could fall just short of a whole period.
   The IQ phase is now taken over whole periods that end at a given time, with the waveforms
   interpolated onto them (``decal.iqphase.phase_before``), in the iqcal bench and in the dtc
   bench. A unit test cuts a window from timepoints 23 ps apart.

Nominal run of the detect bench
   The CI run at commit dfc40ad printed no power_mw at nominal tt, so the detection power row
   went unmeasured: the bench ran the logic's power only where SIGNOFF_SEED was unset, and
   signoff sets it empty in a nominal run. The bench now takes a run without a numbered seed as
   nominal. The analog part read 3.78 mW there, and the logic's netlist alone 19 uW in an
   earlier run at tt (a scratch script calling ``decal.detection.logic_power_uw``), so the row is
   expected at about 3.80 mW; no CI run has shown it yet.

Repeated timepoints in the whole-circuit run
   The CI run at commit dfc40ad ended its whole-circuit run at tt with "time does not increase":
   the event-driven d_cosim parts leave repeated timepoints (10 in 304,728), which the readout's
   window mean refuses. The detection measurement now drops them first. Measured again from
   that run's own waveforms, the search settled at code 149 with DONE 1.31 us after EN, and the
   four loads read within 1.70 degrees and 0.015 of their true Gamma, settling in 30.3 ns.

Length of the whole-circuit run
   The CI run at commit dfc40ad took 97 minutes in its spec check, set by the whole-circuit run at
   tt (400,000 timepoints, 95,000 of them rejected, 5,826 s of ngspice CPU), which left CI close
   to its two-hour limit once the planted faults had run. The detection states now start 50 ns
   after DONE is due and last 50 ns each (settling measured 30 ns at tt), and the whole-circuit
   deck alone runs at reltol 2e-3, which took a fifth off a 20 ns comparison run of the top with
   the LO edges unmoved to 0.01 ps. No CI run has timed the change yet.

Operating point of the whole circuit at ss_cold
   In the CI run of commit 9c672e0 the whole-circuit run at ss_cold stopped before its transient:
   dynamic and true gmin stepping and source stepping all failed ("Transient op failed, timestep
   too small"). The deck starts with EN low. A disabled TIA is an inverter with Rf from its
   output to its input, stacked between an open header and an open footer, so its node rests
   where the two leakages balance, with a conductance far below 1e-13 S at -40 C (about 0.48 V
   there, 1.0 to 1.2 V at the other corners). The gm halves and the mixer's bias replica are
   built the same way. Newton's current tolerance of 1 pA is larger than the current that sets
   these nodes, so ngspice could not pin them. Enabling the receive path, or a 1 Tohm shunt on
   any one of those stages, let the operating point converge, so it was a margin, not one bad
   stage. Each of these stages now has a 0.5/0.13 um NMOS gated by its enb that pulls it to vss
   when off: the operating point with EN low converges at all five corners, with bench sources
   and with the co-simulated logic, and the enabled operating point moved by less than 1 uV
   (scratch op runs, /tmp/function-op). The pull-downs let the headers' full leakage flow: the
   power-down current at ff_hot rose from 4.171 to 4.364 uA (CI runs of 9c672e0 and e88daef).

Cost of the co-simulated logic
   The whole-circuit run at tt spent about 60 minutes of CPU with the logic in d_cosim, where the
   same deck with bench sources in place of the logic would need about half. Over the first 150 ns
   at tt the deck took 261 s of CPU with the logic and 132 s without it, with 17,510 against 11,913
   accepted and 5,037 against 947 rejected timepoints. Over 20 ns, a single unconnected XSPICE
   digital buffer added to the deck without the logic gave 2,197 accepted timepoints, against
   2,194 with the co-simulation and 1,609 with neither, and ngspice
   prints "Reducing trtol to 1 for xspice 'A' devices": it cuts the truncation tolerance from 7 to
   1 for the whole circuit once any XSPICE device is present, and ``.options trtol`` does not undo
   it. The deck now sets ``xtrtol=7``, the tolerance of every other bench, and runs at the common
   reltol of 1e-3 again. Three whole runs at tt (``signoff sim signoff/decal.toml function --corner
   tt``) compare the settings.

   ======================  ====  ===============  =========  ========
   trtol, reltol           code  phase error deg  mag error  CPU min
   ======================  ====  ===============  =========  ========
   1, 2e-3                 150   1.63             0.013      about 60
   7, 2e-3                 153   3.80             0.025      31.2
   7, 1e-3                 152   1.65             0.009      41.6
   ======================  ====  ===============  =========  ========

   The detect bench at code 153 reads 1.67 degrees and 0.010, so the looser reltol with trtol 7
   costs two degrees of phase, and we kept 1e-3. The first figure is read from the process table,
   because that run started before the CPU record existed.

CPU time of a run
   The CPU table that CI printed summed ngspice's "Total analysis time", which is wall time and
   grows with the machine's load. The ngspice 45 build here prints no user or system time under
   ``rusage`` at all, only elapsed time. The command benches now take each ngspice run's user and
   system time from the kernel's accounting of the child process, and the two plain decks (dtc
   and startup) end with a shell line that reads the same for their own ngspice process. Each run
   folder keeps the figures in ``ngspice_cpu.txt``, and ``make cputime`` adds them up. A dtc run
   at tt recorded 268.7 s against 269.1 s of elapsed time, with a core to itself.

Detect under mismatch at the rppd corners
   ``make mismatch-corners`` ran detect with the tt samples' seeds at ff_cold and ss_hot
   (build/signoff/mismatch-corners). At ff_cold the four samples settled at codes 209 to 224 and
   read 2.93 to 3.26 degrees and 0.0259 to 0.0296 of worst error, against 3.589 and 0.0310 in
   the nominal run, so mismatch does not add to the magnitude error there. At ss_hot the DTC
   passes no clock, so there is no figure. The bench's power row reads nothing off tt, because
   the logic's power is added at nominal tt alone.

Benches on the drawn pd (trial)
   The main configuration can simulate the drawn pd's extracted netlist by giving the pd its
   own ``[[cell]]`` entry with ``layout``, the schematic without estimated wire capacitors and
   ``parasitics = "c"``. A scratch configuration that does only that (not committed) ran the
   iqcal bench at tt (``signoff sim`` iqcal at tt, build/signoff/iqcal-extracted): the gates'
   code moved from 150 to 151, the run settled at 150 with one flip and 0.293 degree of IQ phase
   error in one window, and the decision run took 605 s of CPU against 804 s on the schematic.
   At code 150 the comparator decided 1 at -0.59 mV of pd difference, where on the schematic it
   decided 0 at -0.16 mV, so something besides the pd's averaged difference (kickback onto the
   extracted outputs, or the sampled value not being the strobed one) is worth at least 0.6 mV
   there. This has not been traced, and the other benches have not been run on the drawn pd.

Power-down run on a faster system clock (not kept)
   The power-down run spends most of its CPU on the synthesised logic's transistors during the
   search. We ran the search on a 128 MHz CLK_SYS and returned to 32 MHz 90 ns before EN fell,
   which shortened the run from 1.37 to 0.67 us (``signoff sim`` pdown at ff_hot,
   build/signoff/pdown-fast). It took 861 s of CPU against 998 s in CI, because the logic's cost
   follows its clock edges rather than the simulated time, and the two held windows then
   differed by 1.34 uA against 0.08 uA, so the current had not settled as well. The bench keeps
   its own clock.

Benches and measurements
------------------------

Window of the IQ calibration
   The five preset codes were centred on the code nearest 90 degrees at the mixer gates. Under
   mismatch the comparator crossed more than two codes away in 3 of 8 samples, so the window
   held no flip, and a bench that moved its window until it saw one would report one flip by
   construction. The window now starts at the gates' code, and when its decisions are all alike
   it moves onto the crossing that a straight line through its vxn - vx predicts, at most twice.
   Flips are counted over every code visited, with each code as often as it was tested, so a
   small backward step (decisions 1, 1, 0, 1, 0, 0) counts three. The bench prints how many
   windows it took and the settled code's distance from the gates' code. The detect bench uses
   the same procedure without the half-range jump.

Settling measure
   The final value was the mean of the state's last 15 ns, so a 50 ns state allowed at most
   35 ns, and a single-pole step that settles in 39.1 ns read 34.3 ns, because the mean of a tail
   that begins before the waveform has settled sits inside its band. States then became 40 ns
   plus a 15 ns averaging window (20 LO periods, 8.3 ns, since the note Averaging window below),
   and the final value is extrapolated from the tail's three thirds
   as a geometric series, which is exact for a single pole. A tail whose thirds still move by a
   quarter band without shrinking is reported as drifting. Unit tests step single poles that
   enter the band at 39 and 41 ns: the first reads 39.0 ns, the second fails. The first
   synthetic detection runs (below) showed that the one-period sliding average smeared the next
   state's step into the end of the state, which the drift check read as drift, so settling is
   now judged up to a period before the next state.

Start-up check
   The start-up bench only timed how long each node took to reach its own final value, so a gm
   with its bias resistor opened, whose output ends at VDD from one rail and at 0 V from the
   other, passed at 109 ns. The bench now computes the enabled operating point first and fails
   when any node ends more than 1% of VDD from it, from either rail. In a hand run at tt on a copy
   with the I half's bias resistor opened, the check failed with a node 1111 mV from the
   operating point; the unchanged circuit ends 0.2 nV from it.

Tests of the detection measurement
   Five slips planted in a copy of ``detection.measure()`` (power doubled, zero and CAL swapped,
   settling timed from the previous state, a band ten times wider, the worst pick forced to
   zero) passed every test. The tests now build TIA waveforms backwards from the true Gamma of
   each load through the readout's own equations, and check the detected Gamma, a known 5 degree
   and 10% error on one load, the swap, settling of single-pole steps against the 1% band, and
   the power over the load states.

Detection from the enabled operating point
   The detect bench spent 400 ns with the blocks starting up from EN before its LO began, about
   3 CPU minutes a run, although start-up has its own row. Its preset-code runs now start from
   the operating point with the DTC and receive path enabled, the LO starts at once, and the
   zero state begins 40 ns later (the mixer gates' coupling recharges in a few ns).

Sparse solver
   ngspice here is built with KLU. Over the first 460 ns of the detect deck at tt the two solvers
   took 184 and 178 s of CPU with the same 21,486 accepted timepoints, so the matrix solution is
   not where the time goes; the device models are. The benches keep the default solver.

Crossed corners
   A first run of ``make crossed`` covered only the stab and startup benches, while CI was
   running, at all fifteen crossed corners of ``signoff/crossed/decal_crossed.toml``: the loop
   margins are 77.7 to 105.8 degrees (worst at sf_cold_low) and start-up takes 277.8 to 421.1 ns
   (worst at ff_cold_wcs), every node ending within 3.1 uV of its operating point. Both hold their
   rows.

   The block benches of the phase detector, comparator, mixer and gm then ran at the same fifteen
   corners (``signoff sim signoff/crossed/decal_crossed.toml`` with each bench, folders
   build/signoff/crossed-pd_settle, -comp_decide, -mixer_conduction and -gm_harmonic), and every
   figure holds its limit. The worst cases:

   ================  =================================================  ============
   bench             worst figure (limit)                               corner
   ================  =================================================  ============
   pd_settle         residue 0.0033 deg (0.1)                           ff_cold_wcs
   pd_settle         ripple 0.0145 deg (0.05), offset 0.067 deg (0.3)   ff_cold_typ
   comp_decide       decision in 4.79 ns (5), no sign error at 1 mV     ss_cold_typ
   mixer_conduction  conduction 48.46% (45 to 55)                       sf_cold_low
   mixer_conduction  conduction 51.20% (45 to 55)                       fs_hot_low
   mixer_conduction  peak gate-source voltage 1.10 V (1.5)              sf_cold_high
   gm_harmonic       third harmonic 0.030% (1)                          ss_cold_typ
   ================  =================================================  ============

   The pd offset at 5 ps carries about 0.06 degree of integrator error: two reruns at 2 ps read
   0.006 degree at ff_cold_typ and ff_cold_wcs, with the residue and ripple unchanged. The
   comparator keeps only 0.21 ns to its 5 ns budget at ss_cold_typ, as at the locked ss_cold
   (4.87 ns). The mixer gates reach 1.62 to 1.73 V to ground at the seven 1.32 V corners, while
   their gate-source voltage stays at 1.10 V at most, because the gate is high only while the
   channel conducts. The four benches took 108.5 CPU minutes in all, 84.4 of them in pd_settle.
   The dtc bench of the third DTC attempt then ran at the same fifteen corners (``signoff sim``
   dtc, build/signoff/crossed-dtc, 77.6 CPU minutes) and gives no figure at any of them, as at
   the locked corners. At the 1.08 V corners with slow or skewed transistors (sf and fs at the low
   supply, ss_cold_typ, ss_hot_typ, ss_hot_bcs) the chain passes no clock. Everywhere else a code
   was still moving when it was read: code 128 by 0.56 to 1.52 degrees at sf and fs at 1.32 V and
   at ff_hot_low, and codes 64 or 192 by 0.46 to 0.69 degrees at the fast corners with typical or
   slow passives. This chain fails on the supply and transistor speed at the slow end, and on its
   floating plates wherever it runs.

Detection run and its captures
------------------------------

Progress of the main job
   ``make sim`` ran 14 minutes and printed nothing after its first line for 13.5 of them.
   ``signoff sim`` sends a command bench's stdout and stderr to ``command.log`` in the run folder
   and prints its summary only when every run has ended, so nothing the bench writes reaches the
   terminal while it runs. Every ngspice run started from the Python benches now writes a line
   to stderr as it starts and as it ends, with its name, its deck's title, the wall time since
   the bench started and, at the end, its CPU time from the kernel. ``make sim`` follows
   ``command.log`` with ``tail -F`` while signoff runs and prints signoff's summary after it, so
   the bench still runs inside signoff on signoff's header and cell netlist. The progress lines
   hold no "name = number", which signoff would read as a figure. A ``make sim`` run at tt
   shows, for example::

      [  0.72 min] ngspice decide_150 (iqcal comparator at preset codes) starts
      [  6.19 min] ngspice decide_150 ends after 5.47 min, 5.39 CPU min

Stop time of the detection deck
   A plan of eight or more states failed after its simulation. The deck wrote its stop time to
   six digits, which rounds 4.8000000000000004e-07 s (eight states of 55 ns) down to 4.8e-07 s,
   so the last state's window ended past the data. The stop time is now written in whole
   picoseconds, rounded up, plus one. A unit test builds decks of 6, 8 and 13 states and checks
   that the transient runs past the last window.

Matched antenna
   A load whose true Gamma is exactly zero has no phase, and the phase error raised an error
   for it. Such a load now adds its magnitude error alone to the worst errors, and its phase
   columns in the table read "-". A set of loads that are all matched gives no phase figure
   and fails. The table that ``make sim`` prints now also gives each load's phase and magnitude
   error beside the detected and true Gamma.

Captures at one LO phase
   The readout takes each capture as the mean of I and Q over whole LO periods, which cancels
   the 2.4 GHz ripple at the TIA outputs. An ADC that takes a single sample at an arbitrary LO
   phase sees the ripple. The detect bench therefore also samples the last LO period of each
   state's window at 16 evenly spaced phases and runs the same readout on single samples, once
   with all three captures at the same phase (``one_phase_phase_error_deg``,
   ``one_phase_mag_error``) and once with the zero, CAL and load captures at any three of the
   16 phases (``mixed_phase_phase_error_deg``, ``mixed_phase_mag_error``). Each figure is the
   worst over phases and loads. The bench also prints the peak-to-peak ripple of I and Q over
   the last LO period of the CAL state. These figures are printed and no row reads them. From
   the ``make sim`` run at tt (build/signoff/decal.sim.detect):

   ==========================  ===============  =============
   capture                     phase error deg  mag error
   ==========================  ===============  =============
   mean over 20 LO periods     1.100            0.0128
   one sample, same phase      1.257            0.0132
   one sample, any phases      2.173            0.0211
   ==========================  ===============  =============

   The ripple is 1.44 mV peak to peak on I and 1.54 mV on Q, about 0.9% of the 164 mV between
   the zero and CAL captures. It is nearly the same in every state, so it mostly cancels in
   V - V0 and Vcal - V0 when the three samples are taken at the same LO phase, and stays when
   they are not. Unit tests build TIA waveforms with a known ripple on I and Q and compare the
   figures with the readout applied to the ripple's own formula.

Averaging window
   The detection states lasted 40 ns of settling plus a 36-period (15 ns) averaging window. The
   waveforms that one detect run saved (``signoff sim`` detect at tt,
   build/signoff/sim-detect) were measured again with shorter windows, each state cut to 40 ns
   plus the window and moved up against the one before
   (``python -m decal.detection build/signoff/sim-detect/spec/detect/tt --periods ...``). The
   last column is the largest change of any load's detected phase against the 36-period window.

   =======  ===============  =========  =========  =========  =============
   periods  phase error deg  mag error  settle ns  unsettled  moved deg
   =======  ===============  =========  =========  =========  =============
   36       1.0947           0.01272    22.49      0          0
   24       1.0932           0.01274    22.48      0          0.0045
   20       1.0925           0.01274    22.48      0          0.0063
   16       1.0917           0.01275    22.41      0          0.0084
   12       1.0909           0.01275    22.41      0          0.0107
   4        1.0887           0.01277    22.40      0          0.0161
   =======  ===============  =========  =========  =========  =============

   On these waveforms even 4 periods would do, so the settling measure sets the limit. It takes the
   final value from three equal parts of the window after the first 40 ns, and it extrapolates only
   when each part's change is under 0.8 of the one before. Parts that are short against the decay
   miss that, and a slow state then reads as settled. In a scratch script we stepped single poles
   of 7 to 16 ns between the run's own six captures and measured them at each window length: from
   17 periods up, every state that settles after 40 ns was reported, while 16 periods read two that
   settle in 44.8 and 45.1 ns as settled in 37.4 and 37.5 ns. We keep 20 periods (8.3 ns), so each
   state lasts 48.3 ns and the detection deck 330 ns in place of 370 ns. A unit test steps such
   states and fails with a 16-period window. The ``make sim`` run on 20 periods read each load
   within 0.0054 degree and 0.00005 of the 36-period run. Its detection deck simulates 11% less
   time, but the CPU time moved more with the machine's load than with the window: the 36-period
   deck took 8.14 CPU minutes, and the 20-period deck 6.49 and 8.97 in two ``make sim`` runs with
   the same figures. The whole detect run took 18.0 CPU minutes on 36 periods and 18.2 and 23.1 on
   20, and the logic netlist was rebuilt between the first two, after which its power run took 6.60
   and 7.99 CPU minutes against 4.44. The whole-circuit run uses the same plan, so it is 40 ns
   shorter too.

Search logic layout
-------------------

The search logic goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with
``flow/flow.sh FOLDER``, which keeps every file of the run under FOLDER. Synthesis reads the RTL
with slang. The core is placed at 30% utilisation in a 123 um square die, whose 17.5 um margin
holds the power rings, and the rows are filled with plain fill cells. The flow then runs the
platform's minimal KLayout deck on the final GDS, and ``flow/final.tcl`` times the routed layout,
checks antennas and writes the SPICE netlist. Everything runs on one thread, and a run takes
about 3 CPU minutes. ``make logic`` runs the same script into build/logic/flow.

Corners and derate
   The flow repairs timing at both Liberty corners (slow_1p08V_125C and fast_1p32V_m40C) with a
   0.1 ns hold margin. The final timing uses OpenRCX parasitics. The platform's extraction rules
   are nominal, so the slow corner takes 1.12 times the extracted capacitance and the fast corner
   0.88 times, which is the spread of the kit's other rule sets. Cell and net delays get a 5%
   derate, early and late, and the clock 0.2 ns of setup and 0.05 ns of hold uncertainty.
   Liberty's fanout limit of 8 binds the clock tree too, so its clusters hold 8 sinks at most,
   and the routing tracks sit on the cells' 0.48 um by 0.42 um grid, which cut the routing time.

Constraints
   The SDC holds one clock and these budgets and exceptions:

   ==================  ===============================================  ==========================================
   ports or cell       constraint                                       reason
   ==================  ===============================================  ==========================================
   CLK_SYS             31.25 ns period                                  32 MHz
   clock gate          Liberty setup and hold of GATE against CLK       sg13g2_lgcp_1 is an integrated gate, and
                                                                        the gated clock is CLK_SYS through it
   DEC                 input delay 0 to 5 ns after the falling edge     STROBE fires the comparator on the falling
                                                                        edge, and it decides within 5 ns
   outputs             output delay 0 to 10 ns, 20 fF                   the blocks read them within the next clock
   RST_N, EN           at most 15 ns from the port, no hold check       asynchronous inputs
   ==================  ===============================================  ==========================================

   EN reaches en_dtc, en_rx, en_pd, en_comp, STROBE and DONE through plain AND gates, so that the
   blocks power down as soon as EN falls, without waiting for the synchroniser. These paths and
   the clear of the synchroniser therefore keep a bound instead of a false path, and the 15 ns
   leave 5 ns inside the block on the way to an output. Both inputs carry an input delay of 0, so
   that check_setup finds no unclocked input, and lose their hold checks because there is no
   clock to hold them against.

Clock tree in power-down
   CLK_SYS keeps running while DECAL is powered down. With the stock clock tree, the first routed
   netlist had eight sg13g2_buf_4 ahead of the clock gate, two of them delay buffers that match
   the synchroniser flops to the gated branch. With EN low and CLK_SYS running at ff_hot, the
   logic alone then drew 13.0 uA against 2.29 uA for the earlier Yosys netlist (a scratch deck
   on each netlist with ideal sources, averaged over four clocks), and the pdown bench read
   14.9 uA against its limit of 10. Buffers of sizes 1 and 2 only brought the logic to 10.3 uA.
   The tree is now built on the gated clock alone, so the port drives the clock gate and the two
   synchroniser flops directly, and the logic draws 2.66 uA in the same deck.

Violations counted
   The flow bench adds the detailed router's violations (its last count, which must equal the
   entries of its report), the markers of the KLayout deck and the nets that check_antennas
   reports. The deck's global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
   TopMetal2, 15 markers on this block) are left out, because they apply to the whole die after
   its metal fill, and this block has no fill of its own. A missing report, a failed step or a
   line that the bench can't read fails it.

Netlists from the layout
   The reset test simulates the flow's final gate netlist (6_final.v). ``flow/final.tcl`` writes
   build/logic/decal_search.spice from the routed database, with each cell's pins in the order
   of the kit's SPICE and the ports in the order that the benches instantiate, VDD and VSS last,
   so the power-down and logic-power decks read it unchanged. The fill cells stay in, although
   the kit's SPICE models them as empty subcircuits. The flow places no decap cells (they break
   Metal1 spacing beside some cells), and the kit has no tap cells. The Yosys script that wrote
   the earlier netlist is gone.

Reset test
   The testbench starts with every input unknown, asserts RST_N with the others still unknown,
   then drives known inputs and a running clock, releases RST_N, and runs a whole search from EN
   and a restart. From the release on, it marks every nanosecond each of the 14 outputs (CODE,
   STROBE, the four enables and DONE) that is X or Z. The logic bench runs it in Icarus on the RTL
   and on the flow's gate netlist with the kit's cell models, and adds the marked outputs of both
   views. It fails unless a search reaches DONE, and it refuses a gate netlist older than the
   RTL. The planted fault leaves CODE out of the search's reset. The gated clock does not run
   while EN is low, so CODE stays unknown until the first search: a scratch copy with the patch,
   rebuilt with ``make logic``, read 16 (8 outputs in each view).

Figures of the last runs
   All ran on 2026-12-21, on the RTL that takes three clocks for bits 7 to 4 and two for the
   rest:

   ==========================================  ===========================  ====================================
   run                                         folder                       figures
   ==========================================  ===========================  ====================================
   ``signoff sim signoff/decal.toml flow``     build/signoff/logic-flow     violations 0 (15 density markers
                                                                            left out); setup slack 4.283 ns at
                                                                            slow, 4.765 at fast; hold slack
                                                                            0.398 ns at slow, 0.134 at fast;
                                                                            196 CPU seconds
   ``signoff sim signoff/decal.toml logic``    build/signoff/logic-logic    reset_unknowns 0 (RTL 0, gates 0)
   ``signoff sim ... pdown --corner ff_hot``   build/signoff/logic-pdown    current_ua 4.048 uA (14.9 with the
                                                                            stock tree, folder
                                                                            logic-pdown-stocktree);
                                                                            22.8 CPU minutes
   ``decal.detection.logic_power_uw`` at tt    build/signoff/logic-power    27.8 uW, 4.68 CPU minutes of ngspice
   ==========================================  ===========================  ====================================

   The worst setup path is STROBE, launched on the falling edge and held to the 10 ns output
   delay at the next rising edge. The worst hold path is DONE's register feeding itself at the
   fast corner. The logic's power at tt is above the 19 uW of the Yosys netlist (Benches and
   measurements, Nominal run of the detect bench), because the routed netlist has the gated
   clock's tree and a buffer on every port.
